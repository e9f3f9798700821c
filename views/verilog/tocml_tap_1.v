module tocml_tap_1 (VBN, PDN);
  input VBN;
  input PDN;
endmodule
