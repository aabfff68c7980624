* Output load resistors

.subckt output_load vdda vss outp outn
* 1 kOhm at 27 C, 5.73 um wide for 640 uA and for matching
XRLP vdda outp vss sky130_fd_pr__res_high_po w=5.73 l=16.37
XRLN vdda outn vss sky130_fd_pr__res_high_po w=5.73 l=16.37

* estimated wire loads, straps from the resistor heads to the output bus
CWP outp vss 5f
CWN outn vss 5f
.ends output_load
