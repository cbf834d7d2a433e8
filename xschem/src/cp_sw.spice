* cp_sw: current-steering switches of the charge pump
* IUP (drain of the PMOS cascode source in cp_core) goes to VT while UP is high, else to DUMP;
* IDN (drain of the NMOS cascode sink) is drawn from VT while DN is high, else from DUMP.
* DUMP is held at VT by cp_core's buffer, so IUP and IDN keep their voltage when steered and
* the sources never switch off (no charge sharing from the cascode drains).
* Gates from pfd: the VT switch of each pair turns on one inverter before the DUMP switch turns
* off (UPB before UP, DN before DNB), so the source node never floats while it feeds VT; the
* one-inverter gap at the pulse's end falls on the DUMP side, where its charge does not reach VT.
* Sizing (T6 of the first cut's review): the pump's headroom at VT = 0.95 V on 1.14 V is 0.19 V
* for mirror, cascode and switch, and the trim top carries 125 uA x 1.42 = 177 uA. The first
* cut's 6u PMOS was ~500 Ohm at Vgs -1.14 V and ss (65 to 90 mV at 177 uA, I_UP down 7.3% at
* 0.95 V at ss_hot); 4.5x wider (27u, 13.5u) brings the drop to ~15 to 20 mV, a few percent of
* the headroom. l = 0.13u for speed; each pair's twins are equal so UP/UPB and DN/DNB carry
* equal loads (~40 fF a PMOS gate, ~20 fF an NMOS gate).
.subckt cp_sw UP UPB DN DNB VT DUMP IUP IDN VDD VSS
XMPV VT UPB IUP VDD sg13_lv_pmos w=27u l=0.13u ng=6 m=1 ; UP on: IUP to VT; 4.5x the first cut (T6)
XMPD DUMP UP IUP VDD sg13_lv_pmos w=27u l=0.13u ng=6 m=1 ; UP off: IUP to DUMP; twin of XMPV
XMNV VT DN IDN VSS sg13_lv_nmos w=13.5u l=0.13u ng=3 m=1 ; DN on: VT to IDN; NMOS twice as strong per width
XMND DUMP DNB IDN VSS sg13_lv_nmos w=13.5u l=0.13u ng=3 m=1 ; DN off: DUMP to IDN; twin of XMNV
.ends cp_sw
