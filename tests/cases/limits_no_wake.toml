kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "bias_overshoot"
figure = "bias.overshoot_pct"
max = 10
unit = "%"
at = {tails = [0, 128]}

[[spec]]
name = "bias_swing"
figure = "bias.swing_mv"
min = 250
unit = "mV"
at = {tails = [0, 128]}
