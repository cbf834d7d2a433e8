* cml2cmos: CML (common mode ~0.9 V, +-0.3 V) to CMOS on VDD; OUT follows INP.
* A self-biased complementary pair (Bazes): the NMOS and PMOS pairs share one bias node NB
* that sets both tails, so the stage needs no bias and takes any input common mode from
* ~0.5 V to VDD; two inverters make the edges rail to rail. Sized for 1.6 GHz into 20 fF.
.subckt cml2cmos INP INN OUT VDD VSS
XMN1 NB INP NS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; NMOS pair, ~0.2 mA at a 0.9 V common mode
XMN2 O INN NS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; NMOS pair
XMP1 NB INP PS VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; PMOS pair, twice the NMOS width for equal gm
XMP2 O INN PS VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; PMOS pair
XMN3 NS NB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; NMOS tail on the self-bias node
XMP3 PS NB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 ; PMOS tail on the self-bias node
XMN4 OB O VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; first inverter restores the rails
XMP4 OB O VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; first inverter
XMN5 OUT OB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; output inverter, drives a TSPC cell and wire
XMP5 OUT OB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; output inverter
.ends cml2cmos
