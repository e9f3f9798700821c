module tocml_fill_1 (VBN, PDN);
  input VBN;
  input PDN;
endmodule
