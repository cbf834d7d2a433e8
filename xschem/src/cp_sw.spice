* cp_sw: current-steering switches of the charge pump
* IUP (drain of the PMOS cascode source in cp_core) goes to VT while UP is high, else to DUMP;
* IDN (drain of the NMOS cascode sink) is drawn from VT while DN is high, else from DUMP.
* DUMP is held at VT by cp_core's buffer, so IUP and IDN keep their voltage when steered and
* the sources never switch off (no charge sharing from the cascode drains).
* Each pair's gates are complementary (UP/UPB, DN/DNB from pfd, crossing near VDD/2): both
* devices of a pair conduct at the crossing, so the source node never floats.
* Sized for a drop of ~15 mV at 125 uA x 1.4 (trim top) in triode: the pump's headroom at
* VT = 0.95 V on 1.14 V is 0.19 V for mirror, cascode and switch. l = 0.13u for speed.
.subckt cp_sw UP UPB DN DNB VT DUMP IUP IDN VDD VSS
XMPV VT UPB IUP VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1 ; UP on: IUP to VT; ~80 Ohm at Vgs -1 V
XMPD DUMP UP IUP VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1 ; UP off: IUP to DUMP; twin of XMPV
XMNV VT DN IDN VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1 ; DN on: VT to IDN; NMOS twice as strong per width
XMND DUMP DNB IDN VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1 ; DN off: DUMP to IDN; twin of XMNV
.ends cp_sw
