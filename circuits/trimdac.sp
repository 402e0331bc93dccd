* Trim DAC and replica

.subckt trimdac vdd vss idac trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vpr

* reference diode
XMPD idac idac vdd vdd sg13_lv_pmos w=36u l=4u ng=240 ; 240 fingers, so one finger is a 52 pA LSB

* binary cells and switches
* Each switch is three short devices in series. At fast, 70 C, with its source
* 0.15 V above vss, the stack leaks 0.7 pA when off, one 0.13 um device 4 pA and
* one 10 um long device 40 pA.
XMC0 c0 idac vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ; 2^k fingers of the reference
XMS0A c0 trim0 s0a vss sg13_lv_nmos w=0.15u l=0.13u
XMS0B s0a trim0 s0b vss sg13_lv_nmos w=0.15u l=0.13u
XMS0C s0b trim0 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC1 c1 idac vdd vdd sg13_lv_pmos w=0.30u l=4u ng=2
XMS1A c1 trim1 s1a vss sg13_lv_nmos w=0.15u l=0.13u
XMS1B s1a trim1 s1b vss sg13_lv_nmos w=0.15u l=0.13u
XMS1C s1b trim1 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC2 c2 idac vdd vdd sg13_lv_pmos w=0.60u l=4u ng=4
XMS2A c2 trim2 s2a vss sg13_lv_nmos w=0.15u l=0.13u
XMS2B s2a trim2 s2b vss sg13_lv_nmos w=0.15u l=0.13u
XMS2C s2b trim2 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC3 c3 idac vdd vdd sg13_lv_pmos w=1.20u l=4u ng=8
XMS3A c3 trim3 s3a vss sg13_lv_nmos w=0.15u l=0.13u
XMS3B s3a trim3 s3b vss sg13_lv_nmos w=0.15u l=0.13u
XMS3C s3b trim3 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC4 c4 idac vdd vdd sg13_lv_pmos w=2.40u l=4u ng=16
XMS4A c4 trim4 s4a vss sg13_lv_nmos w=0.15u l=0.13u
XMS4B s4a trim4 s4b vss sg13_lv_nmos w=0.15u l=0.13u
XMS4C s4b trim4 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC5 c5 idac vdd vdd sg13_lv_pmos w=4.80u l=4u ng=32
XMS5A c5 trim5 s5a vss sg13_lv_nmos w=0.15u l=0.13u
XMS5B s5a trim5 s5b vss sg13_lv_nmos w=0.15u l=0.13u
XMS5C s5b trim5 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC6 c6 idac vdd vdd sg13_lv_pmos w=9.60u l=4u ng=64
XMS6A c6 trim6 s6a vss sg13_lv_nmos w=0.15u l=0.13u
XMS6B s6a trim6 s6b vss sg13_lv_nmos w=0.15u l=0.13u
XMS6C s6b trim6 isum vss sg13_lv_nmos w=0.15u l=0.13u
XMC7 c7 idac vdd vdd sg13_lv_pmos w=19.20u l=4u ng=128
XMS7A c7 trim7 s7a vss sg13_lv_nmos w=0.15u l=0.13u
XMS7B s7a trim7 s7b vss sg13_lv_nmos w=0.15u l=0.13u
XMS7C s7b trim7 isum vss sg13_lv_nmos w=0.15u l=0.13u

* 64:1 divider
* The divider is hv: an lv NMOS conducts about 7 nA per square at VGS = 0 at
* fast, 70 C, far above the sub-nA currents it must mirror.
XMD0 isum isum vss vss sg13_hv_nmos w=38.4u l=10u ng=128 ; 128 narrow long fingers lift isum, so an off switch sits at a negative VGS
XMD1 vpr isum vss vss sg13_hv_nmos w=0.6u l=10u ng=2 ; two fingers, saturated from 0.1 V on vpr

* replica
XMR vpr vpr vcm vcm sg13_hv_pmos w=38.4u l=1.5u ng=128 ; 128 pseudo-resistor units in parallel, well at vcm

* wire loads
Cw_idac idac vss 2f
Cw_isum isum vss 2f
Cw_vpr vpr vss 5f
Cw_c0 c0 vss 1f
Cw_c1 c1 vss 1f
Cw_c2 c2 vss 1f
Cw_c3 c3 vss 1f
Cw_c4 c4 vss 1f
Cw_c5 c5 vss 1f
Cw_c6 c6 vss 1f
Cw_c7 c7 vss 1f

.ends trimdac
