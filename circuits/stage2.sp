* AMP2 folded-cascode stage

.subckt stage2_ota vdd vss inp inn ib2 out

* bias from ib2
XMB0 ib2 ib2 vdd vdd sg13_lv_pmos w=10u l=4u ng=10   ; 250 nA diode, long for mirror matching
XMB1 tail ib2 vdd vdd sg13_lv_pmos w=6u l=4u ng=6    ; 150 nA tail sets gm = 2.3 uS for f_hi
XMB2 bn ib2 vdd vdd sg13_lv_pmos w=5u l=4u ng=5      ; 125 nA into the sink diode
XMB3 bcn ib2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1     ; 25 nA for the NMOS cascode bias
XMN0 bn bn vss vss sg13_lv_nmos w=6u l=12u           ; sink diode, same size as the sinks
XMN5 bcp bn vss vss sg13_lv_nmos w=1.5u l=12u        ; 25 nA for the PMOS cascode bias
XMN6 bcn bcn vss vss sg13_lv_nmos w=0.3u l=12u       ; weak diode, folding nodes near 0.13 V
XMP5 bcp bcp vdd vdd sg13_lv_pmos w=0.15u l=16u      ; weak diode, 0.11 V across the PMOS loads

* input pair
XM1 f1 inp tail vdd sg13_lv_pmos w=4u l=0.5u       ; 2 um2, gate current 70-210 fA, the most PR2 can carry
XM2 f2 inn tail vdd sg13_lv_pmos w=4u l=0.5u       ; matched to XM1

* folding sinks and cascodes
XMN1 f1 bn vss vss sg13_lv_nmos w=6u l=12u           ; 125 nA, long for low noise, saturated at 0.12 V
XMN2 f2 bn vss vss sg13_lv_nmos w=6u l=12u           ; matched to XMN1
XMN3 d1 bcn f1 vss sg13_lv_nmos w=6u l=1u            ; 50 nA cascode, wide for a low VGS
XMN4 out bcn f2 vss sg13_lv_nmos w=6u l=1u           ; matched to XMN3

* cascoded PMOS load
XMP1 a1 d1 vdd vdd sg13_lv_pmos w=1u l=8u            ; 50 nA, long for low noise
XMP2 a2 d1 vdd vdd sg13_lv_pmos w=1u l=8u            ; matched to XMP1
XMP3 d1 bcp a1 vdd sg13_lv_pmos w=2u l=1u            ; cascode, short for headroom
XMP4 out bcp a2 vdd sg13_lv_pmos w=2u l=1u           ; matched to XMP3

* wire loads
CWf1 f1 vss 3f
CWf2 f2 vss 3f
CWd1 d1 vss 3f
CWa1 a1 vss 2f
CWa2 a2 vss 2f
CWtail tail vss 3f
CWout out vss 10f
CWbn bn vss 3f
CWbcn bcn vss 2f
CWbcp bcp vss 2f
CWib2 ib2 vss 3f

.ends stage2_ota

.subckt stage2_network vdd vss out1 vpr inn vout

* input capacitor C2in, 38 units of 83 fF
XCI1 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI2 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI3 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI4 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI5 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI6 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI7 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI8 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI9 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI10 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI11 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI12 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI13 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI14 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI15 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI16 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI17 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI18 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI19 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI20 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI21 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI22 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI23 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI24 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI25 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI26 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI27 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI28 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI29 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI30 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI31 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI32 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI33 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI34 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI35 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI36 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI37 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit
XCI38 out1 inn cap_cmim w=7.4u l=7.4u   ; C2in unit

* feedback capacitor C2fb, 3 units
XCF1 vout inn cap_cmim w=7.4u l=7.4u   ; C2fb unit, 12.67 ratio
XCF2 vout inn cap_cmim w=7.4u l=7.4u   ; C2fb unit, 12.67 ratio
XCF3 vout inn cap_cmim w=7.4u l=7.4u   ; C2fb unit, 12.67 ratio

* feedback pseudo-resistor PR2
* A single unit, because the current into inn (gate current of XM2 and the unit's own
* junction leakage) reaches 0.2 to 0.4 pA and a longer chain saturates and latches vout.
* The gate follows half the output swing, so both half-waves conduct alike.
XR1A1 inn rg1 vout vdd sg13_lv_pmos w=0.15u l=1u   ; shared PR unit
XRC1 vout rg1 cap_cmim w=7u l=7u   ; 75 fF, smallest cmim
XRD1 rg1 vss cap_cmim w=7u l=7u   ; with XRC1, half the output swing on the gate
XRGA1 rg1 rg1 vpr vss sg13_lv_nmos w=1u l=0.13u   ; NMOS, its junction leakage can only pull the gate down
XRGB1 vpr vpr rg1 vss sg13_lv_nmos w=1u l=0.13u   ; mirror image, so the gate bias does not rectify

* wire loads
CWinn inn vss 10f
CWvout vout vss 10f
CWrg1 rg1 vss 1f

.ends stage2_network

.subckt stage2 vdd vss out1 vcm vpr ib2 vout
XA vdd vss vcm inn ib2 vout stage2_ota
XN vdd vss out1 vpr inn vout stage2_network
.ends stage2
