VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rails_row ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 122880 11560 ) ;
ROW ROW_0 tocml_site 0 2000 N DO 256 BY 1 STEP 480 0 ;
VIAS 3 ;
    - via1_2_1800_900_2_4_480_480 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 290 290  + ENCLOSURE 50 115 5 50  + ROWCOL 2 4  ;
    - via2_3_1800_900_2_4_480_480 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 290 290  + ENCLOSURE 5 50 50 5  + ROWCOL 2 4  ;
    - via3_4_1800_900_2_4_480_480 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 290 290  + ENCLOSURE 50 5 85 50  + ROWCOL 2 4  ;
END VIAS
COMPONENTS 3 ;
    - left tocml_buf_1 + PLACED ( 0 2000 ) N ;
    - bias0 tocml_bias_1 + PLACED ( 8160 2000 ) N ;
    - right tocml_buf_1 + PLACED ( 114720 2000 ) FN ;
END COMPONENTS
PINS 2 ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal4 ( -900 0 ) ( 900 200 )
        + FIXED ( 900 0 ) N
      + PORT
        + LAYER Metal4 ( -900 0 ) ( 900 200 )
        + FIXED ( 121980 0 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal4 ( -900 -200 ) ( 900 0 )
        + LAYER Metal4 ( 120180 -200 ) ( 121980 0 )
        + FIXED ( 900 11560 ) N ;
END PINS
SPECIALNETS 2 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 900 + SHAPE FOLLOWPIN ( 0 2000 ) ( 122880 2000 )
      NEW Metal4 1800 + SHAPE STRIPE ( 900 0 ) ( 900 2000 )
      NEW Metal4 1800 + SHAPE STRIPE ( 121980 0 ) ( 121980 2000 )
      NEW Metal3 0 + SHAPE STRIPE ( 900 2000 ) via3_4_1800_900_2_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 900 2000 ) via2_3_1800_900_2_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 900 2000 ) via1_2_1800_900_2_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 121980 2000 ) via3_4_1800_900_2_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 121980 2000 ) via2_3_1800_900_2_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 121980 2000 ) via1_2_1800_900_2_4_480_480 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 900 + SHAPE FOLLOWPIN ( 0 9560 ) ( 122880 9560 )
      NEW Metal4 1800 + SHAPE STRIPE ( 900 9560 ) ( 900 11560 )
      NEW Metal4 1800 + SHAPE STRIPE ( 121980 9560 ) ( 121980 11560 )
      NEW Metal3 0 + SHAPE STRIPE ( 900 9560 ) via3_4_1800_900_2_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 900 9560 ) via2_3_1800_900_2_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 900 9560 ) via1_2_1800_900_2_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 121980 9560 ) via3_4_1800_900_2_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 121980 9560 ) via2_3_1800_900_2_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 121980 9560 ) via1_2_1800_900_2_4_480_480 ;
END SPECIALNETS
NETS 0 ;
END NETS
END DESIGN
