* sculptspread: the whole IP as one level (hand-written SPICE).
* Leaves are xschem cells (build/netlist/*.spice); levels below are spice/cp.spice,
* spice/ring.spice and spice/divider.spice. The logic is outside this level: the benches
* drive the band, trim, filter code, reset-delay code, preset, enable and the ratio word.
*
* Ports: REF (100 MHz reference), EN (bias on), B3..B0 (ring band), TRIM3..TRIM0 (pump trim),
* RCODE3..RCODE0 (filter code), DLY2..DLY0 (detector reset delay), PRESET (VT to VMID),
* P_IN3..P_IN0 (ratio word - 16, from the modulator), DIV (divided clock to the logic),
* CKOUTP/CKOUTN (output buffer, to the serializer), VT (the pump's node, for probing),
* VDD (1.2 V), VCC (1.5 V), VSS.
.subckt sculptspread REF EN B3 B2 B1 B0 TRIM3 TRIM2 TRIM1 TRIM0 RCODE3 RCODE2 RCODE1 RCODE0
+ DLY2 DLY1 DLY0 PRESET P_IN3 P_IN2 P_IN1 P_IN0 DIV CKOUTP CKOUTN VT VDD VCC VSS
Xbias EN IT_RING IT_CML IT_BUF VMID VCM VDD VCC VSS bias
Xcp REF DIV DLY2 DLY1 DLY0 TRIM3 TRIM2 TRIM1 TRIM0 PRESET RCODE3 RCODE2 RCODE1 RCODE0
+ VMID VT VDD VSS VTR cp
Xring P0 N0 VTR B3 B2 B1 B0 IT_RING VCM CKP CKN VCC VDD VSS ring
Xdiv CKP CKN P_IN3 P_IN2 P_IN1 P_IN0 DIV IT_CML VDD VSS divider
Xbuf P0 N0 CKOUTP CKOUTN IT_BUF VCC VSS outbuf
* wire loads of the nets this level owns (~0.2 fF/um of estimated route)
Cw_div DIV VSS 20f      ; 100 um from the divider's last cell to the detector and the logic
Cw_vtr VTR VSS 10f      ; 50 um from the filter's R3/C3 to the ring's varactors (shielded)
Cw_vmid VMID VSS 30f    ; 150 um, bias to pump
Cw_vcm VCM VSS 20f      ; 100 um, bias to the followers' coupling resistors
Cw_itr IT_RING VSS 20f  ; 100 um, bias to the ring's tails
Cw_itc IT_CML VSS 20f   ; 100 um, bias to the CML dividers' tails
Cw_itb IT_BUF VSS 20f   ; 100 um, bias to the output buffer's tail
Cw_p0 P0 VSS 10f        ; 50 um, ring stage 0 to the output buffer
Cw_n0 N0 VSS 10f        ; 50 um
.ends sculptspread
