rppd load of tocml_buf_1 at about the drop it carries in the cell
.param drop=0.3
.param width=0.5u
.param length=5.63u
.csparam drop={drop}
vload top 0 {drop}
xload top 0 0 rppd w={width} l={length}
.control
op
let load_ohm = drop / (-i(vload))
print load_ohm
.endc
.end
