# broken table header and bare strings

[process]
kit = "ihp-sg13g2"
grid = 0.005
vdd = 1.2

[site
name = tocml_site
width = 0.48
