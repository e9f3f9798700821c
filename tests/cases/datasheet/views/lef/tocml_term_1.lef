VERSION 5.8 ;
MACRO tocml_term_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 7.68 BY 7.56 ;
END tocml_term_1
END LIBRARY
