* pfd: precharged phase-frequency detector, DOWN resets UP and UP resets DOWN
* After "A design of PLL for low jitter and fast locking time" (Oh, Kim, Woo, Sung), section 2,
* second proposal: node A (B) is precharged high and discharged only at REF's (DIV's) rising
* edge; that low pulse turns on the pull-up of UP (DN) and opens its pull-down. The pull-down
* is A (B) in series with the OTHER output, delayed: DOWN, not the feedback edge, resets UP.
* Reset delay of the kind in "Design of phase frequency detector with a novel delay unit"
* (Jiang, Huang, Ye), section 2.2: three transmission gates, each selecting a bypass or
* 2^k inverter pairs, code DLY2..0 (default 011): delay 3 Tc + code T0.
* The edge pulse must end before the leading output's delayed reset does (pulse < twice the
* reset loop delay), else the lagging output is never reset.
* edge pulse 7 inverters (~0.28 ns at tt): the lagging output is as wide as this pulse, and
* a narrower one (3 inverters, 0.13 ns) died in the reset delay line, leaving the leading
* output set (notes/pump-pfd-speed.md); reset delay at code 000 = input inverter pair + 3 TG.
* All sg13_lv, l = 0.13u unless noted; VDD 1.2 V.
.subckt pfd REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD VSS
*
* ---- code inverters (static; minimum size)
XMC0P D0B DLY0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; static control, minimum
XMC0N D0B DLY0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; static control, minimum
XMC1P D1B DLY1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; static control, minimum
XMC1N D1B DLY1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; static control, minimum
XMC2P D2B DLY2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; static control, minimum
XMC2N D2B DLY2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; static control, minimum
*
* ================= UP half (REF) =================
* ---- edge pulse: A = NAND(REF, REF delayed and inverted): low for ~7 inverter delays
XMRE1P RD1 REF VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain, 2:1 for equal edges
XMRE1N RD1 REF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMRE2P RD2 RD1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMRE2N RD2 RD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMRE3P RD3 RD2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMRE3N RD3 RD2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMRE4P RD4 RD3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMRE4N RD4 RD3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMRE5P RD5 RD4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMRE5N RD5 RD4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMRE6P RD6 RD5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMRE6N RD6 RD5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMRE7P RD7 RD6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMRE7N RD7 RD6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMAP1 A REF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; precharges A while REF is low
XMAP2 A RD7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; recharges A at the end of the pulse
XMAN1 A REF AS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; discharge on REF's rising edge, 2 in series
XMAN2 AS RD7 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; opens after 7 inverter delays (~0.28 ns pulse at tt)
* ---- UP storage node XU: set by A low, reset by A high AND RSTU (DN delayed)
XMU3P XU A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; sets UP; wins over the weak keeper in ~15 ps
XMU3N XU A XUS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; opens the reset during the edge pulse
XMU4N XUS RSTU VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; reset by delayed DN
XMUAP XUB XU VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; first output inverter
XMUAN XUB XU VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; first output inverter
XMUKP XU XUB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ; weak keeper: holds XU for 10 ns against leakage
XMUKN XU XUB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ; weak keeper
XMUBP UP XUB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives cp_sw gates and the DN reset delay
XMUBN UP XUB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; drives cp_sw gates
XMUCP UPI XU VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; UPB path: one inverter ...
XMUCN UPI XU VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; UPB path
XMUTN UPB VDD UPI VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; ... plus an always-on TG to match UP's two inverters
XMUTP UPB VSS UPI VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; always-on TG
* ---- reset delay for DN: XU (UP's storage node) -> RSTD: an input pair and three TG stages
XMDIAP DI1 XU VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; input pair: reset must outlast the X node's fall (else both resets race)
XMDIAN DI1 XU VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; input pair, light load on the storage node
XMDIBP DS0 DI1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; input pair, drives stage 0
XMDIBN DS0 DI1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; input pair
* stage 0: bypass (DLY0 = 0) or 1 inverter pair (DLY0 = 1)
XMD0BN DS1 D0B DS0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; bypass TG
XMD0BP DS1 DLY0 DS0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; bypass TG
XMD0P1 DA01 DS0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pair T0
XMD0N1 DA01 DS0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pair T0
XMD0P2 DA02 DA01 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pair T0
XMD0N2 DA02 DA01 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pair T0
XMD0DN DS1 DLY0 DA02 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; delay TG
XMD0DP DS1 D0B DA02 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; delay TG
* stage 1: bypass or 2 inverter pairs
XMD1BN DS2 D1B DS1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; bypass TG
XMD1BP DS2 DLY1 DS1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; bypass TG
XMD1P1 DA11 DS1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMD1N1 DA11 DS1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMD1P2 DA12 DA11 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMD1N2 DA12 DA11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMD1P3 DA13 DA12 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMD1N3 DA13 DA12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMD1P4 DA14 DA13 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMD1N4 DA14 DA13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMD1DN DS2 DLY1 DA14 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; delay TG
XMD1DP DS2 D1B DA14 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; delay TG
* stage 2: bypass or 4 inverter pairs
XMD2BN RSTD D2B DS2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; bypass TG
XMD2BP RSTD DLY2 DS2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; bypass TG
XMD2P1 DA21 DS2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2N1 DA21 DS2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2P2 DA22 DA21 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2N2 DA22 DA21 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2P3 DA23 DA22 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2N3 DA23 DA22 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2P4 DA24 DA23 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2N4 DA24 DA23 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2P5 DA25 DA24 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2N5 DA25 DA24 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2P6 DA26 DA25 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2N6 DA26 DA25 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2P7 DA27 DA26 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2N7 DA27 DA26 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2P8 DA28 DA27 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2N8 DA28 DA27 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMD2DN RSTD DLY2 DA28 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; delay TG
XMD2DP RSTD D2B DA28 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; delay TG
*
* ================= DN half (DIV), mirror of the UP half =================
XMVE1P VD1 DIV VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE1N VD1 DIV VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE2P VD2 VD1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE2N VD2 VD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE3P VD3 VD2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE3N VD3 VD2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE4P VD4 VD3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE4N VD4 VD3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE5P VD5 VD4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE5N VD5 VD4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE6P VD6 VD5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE6N VD6 VD5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE7P VD7 VD6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; pulse-width chain
XMVE7N VD7 VD6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; pulse-width chain
XMBP1 B DIV VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; precharges B while DIV is low
XMBP2 B VD7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; recharges B at the end of the pulse
XMBN1 B DIV BS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; discharge on DIV's rising edge
XMBN2 BS VD7 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; opens after ~3 inverter delays
XMN3P XD B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; sets DN
XMN3N XD B XDS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; opens the reset during the edge pulse
XMN4N XDS RSTD VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; reset by delayed UP
XMNAP XDB XD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; first output inverter
XMNAN XDB XD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; first output inverter
XMNKP XD XDB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ; weak keeper
XMNKN XD XDB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ; weak keeper
XMNBP DN XDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives cp_sw gates and the UP reset delay
XMNBN DN XDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; drives cp_sw gates
XMNCP DNI XD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; DNB path: one inverter ...
XMNCN DNI XD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; DNB path
XMNTN DNB VDD DNI VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; ... plus an always-on TG
XMNTP DNB VSS DNI VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; always-on TG
* ---- reset delay for UP: XD (DN's storage node) -> RSTU
XMUIAP UI1 XD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; input pair: reset must outlast the X node's fall (else both resets race)
XMUIAN UI1 XD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; input pair, light load on the storage node
XMUIBP US0 UI1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; input pair, drives stage 0
XMUIBN US0 UI1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; input pair
XMU0BN US1 D0B US0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; bypass TG
XMU0BP US1 DLY0 US0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; bypass TG
XMU0P1 UA01 US0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pair T0
XMU0N1 UA01 US0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pair T0
XMU0P2 UA02 UA01 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pair T0
XMU0N2 UA02 UA01 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pair T0
XMU0DN US1 DLY0 UA02 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; delay TG
XMU0DP US1 D0B UA02 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; delay TG
XMU1BN US2 D1B US1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; bypass TG
XMU1BP US2 DLY1 US1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; bypass TG
XMU1P1 UA11 US1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMU1N1 UA11 US1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMU1P2 UA12 UA11 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMU1N2 UA12 UA11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMU1P3 UA13 UA12 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMU1N3 UA13 UA12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMU1P4 UA14 UA13 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMU1N4 UA14 UA13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 2 T0
XMU1DN US2 DLY1 UA14 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; delay TG
XMU1DP US2 D1B UA14 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; delay TG
XMU2BN RSTU D2B US2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; bypass TG
XMU2BP RSTU DLY2 US2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; bypass TG
XMU2P1 UA21 US2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2N1 UA21 US2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2P2 UA22 UA21 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2N2 UA22 UA21 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2P3 UA23 UA22 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2N3 UA23 UA22 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2P4 UA24 UA23 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2N4 UA24 UA23 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2P5 UA25 UA24 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2N5 UA25 UA24 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2P6 UA26 UA25 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2N6 UA26 UA25 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2P7 UA27 UA26 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2N7 UA27 UA26 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2P8 UA28 UA27 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2N8 UA28 UA27 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; inverter pairs 4 T0
XMU2DN RSTU DLY2 UA28 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; delay TG
XMU2DP RSTU D2B UA28 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; delay TG
.ends pfd
