tocml_cml2cmos_1 in standby beside its three off devices, each alone at its bias in the cell
* PDN and VBN at VSS. the pull-ups hold amp and mirror at VDD, so the first inverter's output is low
* and Y high, and the tail, MP1 and MN2 are the devices that are off with a voltage across them. every
* other device is on or has no voltage across it. the test places the three alone as xmt, xmp1 and
* xmn2, each on its own supply: MP1 and MN2 with VDD across them, and the tail at the voltage of the
* cell's tail node, which the pair holds near 0.97 V.
vground VSS 0 0
vcell cell_vdd 0 {vdd}
va a 0 {vdd}
va_n a_n 0 {vdd - 0.25}
xcell a a_n y VSS VSS cell_vdd VSS tocml_cml2cmos_1
emt mt_vdd 0 xcell.tail 0 1
vmp1 mp1_vdd 0 {vdd}
vmn2 mn2_vdd 0 {vdd}

.control
op
let cell_na = -1e9 * i(vcell)
let mt_na = -1e9 * i(emt)
let mp1_na = -1e9 * i(vmp1)
let mn2_na = -1e9 * i(vmn2)
print cell_na
print mt_na
print mp1_na
print mn2_na
.endc
.end
