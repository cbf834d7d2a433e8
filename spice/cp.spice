* cp: detector, charge pump and loop filter (level above the leaf cells pfd, cp_sw, cp_core, lpf)
* Ports as the plan ("sculptspread: architecture", section 2) gives, plus VTR (appended): VT is the pump node (C2), VTR the ring's
* tuning node after R3 (C3). Leaf cells come from build/netlist/*.spice (the includer loads them).
* Wire loads: ~0.2 fF/um of estimated route, one capacitor per routed net.
.subckt cp REF DIV DLY2 DLY1 DLY0 TRIM3 TRIM2 TRIM1 TRIM0 PRESET RCODE3 RCODE2 RCODE1 RCODE0
+ VMID VT VDD VSS VTR
XPFD REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD VSS pfd
XSW UP UPB DN DNB VT DUMP IUP IDN VDD VSS cp_sw
XCORE VMID RREP TRIM3 TRIM2 TRIM1 TRIM0 PRESET VT DUMP IUP IDN VDD VSS cp_core
XLPF VT RCODE3 RCODE2 RCODE1 RCODE0 RREP VDD VSS VTR lpf
CWUP UP VSS 4f ; 20 um, detector to switches (placed side by side)
CWUPB UPB VSS 4f ; 20 um
CWDN DN VSS 4f ; 20 um
CWDNB DNB VSS 4f ; 20 um
CWIUP IUP VSS 10f ; 50 um, cascode bank to switches
CWIDN IDN VSS 10f ; 50 um
CWDUMP DUMP VSS 10f ; 50 um, buffer to switches
CWVT VT VSS 40f ; 200 um, switches to the filter's C2 corner
CWRREP RREP VSS 40f ; 200 um, cp_core to the replica resistor in lpf
.ends cp
