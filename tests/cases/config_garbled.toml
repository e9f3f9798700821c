[library
legal = "A ^ A_N"
