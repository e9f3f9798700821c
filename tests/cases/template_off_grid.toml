# rails.width off the 5 nm grid

[process]
kit = "ihp-sg13g2"
grid = 0.005
vdd = 1.2

[site]
name = "tocml_site"
width = 0.48
height = 7.56
symmetry = "Y"

[tracks]
pitch_x = 0.48
offset_x = 0.24
pitch_y = 0.42
offset_y = 0.21
count_y = 18
layers = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

[rails]
layer = "Metal1"
width = 0.902
vdd = "top"
vss = "bottom"

[bias]
layer = "Metal3"
width = 0.30
vbn_track = 2
pdn_track = 15

[pins]
layer = "Metal2"
width = 0.20
length = 1.26

[wells]
nwell_bottom = 5.60
nwell_top = 8.16
psd_bottom = -0.45
psd_top = 0.45
side_overhang = 0.31

[taps]
ptap = "VSS"
ntap = "VDD"
activ_height = 0.30
contact_pitch = 0.48

[bias_point]
tail_current = 120e-6
swing_fraction = 0.30
load = 3000.0
tail_w = 4.0
tail_l = 0.5
pair_w = 8.0
pair_l = 0.13
stacked_pair_w = 12.0
holding_pair_w = 12.0
and2_pair_w = 8.0
