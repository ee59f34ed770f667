* Hamcap level shifter into VNDD with an input OR

* As shift_low, with OUT high while either input is high
.subckt shift_low2 IN1 IN2 OUT OUTB VDD VNDD VSS

* input OR
XN1 in_nor IN1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XN2 in_nor IN2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1 nor_mid IN1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XP2 in_nor IN2 nor_mid VDD sg13_lv_pmos w=4u l=0.13u
XOP in_or in_nor VDD VDD sg13_lv_pmos w=2u l=0.13u
XON in_or in_nor VSS VSS sg13_lv_nmos w=1u l=0.13u

XS in_or OUT OUTB VDD VNDD VSS shift_low
.ends shift_low2
