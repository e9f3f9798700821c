module tocml_fill_2 (VBN, PDN);
  input VBN;
  input PDN;
endmodule
