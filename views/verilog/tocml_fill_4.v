module tocml_fill_4 (VBN, PDN);
  input VBN;
  input PDN;
endmodule
