* p_latch: holds the ratio word for the 2/3 cells; loads P_IN on the rising edge of LD.
* LD is cell 4's modulus out (MO), whose rising edge starts the end-of-cycle ripple: every cell
* has sampled the previous word (they close in the order 1, 2, 3, 4, the last at MO's falling
* edge), and none samples the new word before the ripple reaches it, >= 2 input periods later.
* DIV rises on the same edge, so a word written from DIV + 0.2 ns to the next DIV less the
* setup (~60 ps) is loaded whole at the next DIV edge and sets the period after it (R6).
* Four static master-slave flops (transmission gates, keepers) on a local two-inverter clock.
.subckt p_latch P_IN3 P_IN2 P_IN1 P_IN0 LD P3 P2 P1 P0 VDD VSS
XCK1P LDB LD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; clock inverter, 4 flops of load
XCK1N LDB LD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; clock inverter
XCK2P LDI LDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; clock buffer, 8 TG gates of load
XCK2N LDI LDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; clock buffer
* ---- bit 3: master open while LD = 0, slave open while LD = 1 ----
XT1N3 P_IN3 LDB M3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; master input gate
XT1P3 P_IN3 LDI M3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master input gate
XI1P3 MB3 M3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; master inverter
XI1N3 MB3 M3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; master inverter
XK1P3 MK3 MB3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; master keeper, weak
XK1N3 MK3 MB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master keeper, weak
XT2N3 MK3 LDI M3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; keeper closes while LD = 1
XT2P3 MK3 LDB M3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; keeper gate
XT3N3 MB3 LDI S3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; slave input gate
XT3P3 MB3 LDB S3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave input gate
XI2P3 P3 S3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; output inverter, drives a 2/3 cell's P
XI2N3 P3 S3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; output inverter
XK2P3 SK3 P3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; slave keeper, weak
XK2N3 SK3 P3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave keeper, weak
XT4N3 SK3 LDB S3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; keeper closes while LD = 0
XT4P3 SK3 LDI S3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; keeper gate
* ---- bit 2: master open while LD = 0, slave open while LD = 1 ----
XT1N2 P_IN2 LDB M2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; master input gate
XT1P2 P_IN2 LDI M2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master input gate
XI1P2 MB2 M2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; master inverter
XI1N2 MB2 M2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; master inverter
XK1P2 MK2 MB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; master keeper, weak
XK1N2 MK2 MB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master keeper, weak
XT2N2 MK2 LDI M2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; keeper closes while LD = 1
XT2P2 MK2 LDB M2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; keeper gate
XT3N2 MB2 LDI S2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; slave input gate
XT3P2 MB2 LDB S2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave input gate
XI2P2 P2 S2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; output inverter, drives a 2/3 cell's P
XI2N2 P2 S2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; output inverter
XK2P2 SK2 P2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; slave keeper, weak
XK2N2 SK2 P2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave keeper, weak
XT4N2 SK2 LDB S2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; keeper closes while LD = 0
XT4P2 SK2 LDI S2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; keeper gate
* ---- bit 1: master open while LD = 0, slave open while LD = 1 ----
XT1N1 P_IN1 LDB M1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; master input gate
XT1P1 P_IN1 LDI M1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master input gate
XI1P1 MB1 M1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; master inverter
XI1N1 MB1 M1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; master inverter
XK1P1 MK1 MB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; master keeper, weak
XK1N1 MK1 MB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master keeper, weak
XT2N1 MK1 LDI M1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; keeper closes while LD = 1
XT2P1 MK1 LDB M1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; keeper gate
XT3N1 MB1 LDI S1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; slave input gate
XT3P1 MB1 LDB S1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave input gate
XI2P1 P1 S1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; output inverter, drives a 2/3 cell's P
XI2N1 P1 S1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; output inverter
XK2P1 SK1 P1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; slave keeper, weak
XK2N1 SK1 P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave keeper, weak
XT4N1 SK1 LDB S1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; keeper closes while LD = 0
XT4P1 SK1 LDI S1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; keeper gate
* ---- bit 0: master open while LD = 0, slave open while LD = 1 ----
XT1N0 P_IN0 LDB M0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; master input gate
XT1P0 P_IN0 LDI M0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master input gate
XI1P0 MB0 M0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; master inverter
XI1N0 MB0 M0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; master inverter
XK1P0 MK0 MB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; master keeper, weak
XK1N0 MK0 MB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master keeper, weak
XT2N0 MK0 LDI M0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; keeper closes while LD = 1
XT2P0 MK0 LDB M0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; keeper gate
XT3N0 MB0 LDI S0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; slave input gate
XT3P0 MB0 LDB S0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave input gate
XI2P0 P0 S0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; output inverter, drives a 2/3 cell's P
XI2N0 P0 S0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; output inverter
XK2P0 SK0 P0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; slave keeper, weak
XK2N0 SK0 P0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave keeper, weak
XT4N0 SK0 LDB S0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; keeper closes while LD = 0
XT4P0 SK0 LDI S0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; keeper gate
.ends p_latch
