* stl_rfbit_x1 with a device model that the kit lacks
.subckt stl_rfbit_x1 D GN RE BL VDD VSS
XMNT2 BL RE nt VSS nokit_nmos w=740n l=130n
.ends
