************************************************************************
* Library Name: stilra
* Cell Name:    stl_tap
************************************************************************

.SUBCKT stl_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
