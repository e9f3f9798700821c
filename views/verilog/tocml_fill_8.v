module tocml_fill_8 (VBN, PDN);
  input VBN;
  input PDN;
endmodule
