* cp_branch whose GDB touches no capacitor
.subckt cp_branch OUT OUTB UP DN VBP VTP VBN VLP VHN MID
+ VDD VSS
X0 tu__a_10_20t0 xdrive_up_t1__a_30_40t1 VDD__label10xt0 VDD__label10xt0 sg13_lv_pmos w=2u l=0.13u
Rw0 tu__a_10_20t0 tu__a_10_20n1 25.3
Cw0 tu__a_10_20n1 VSS 9.49e-15
Cw1 TU__a_10_20t0 td__a_50_60n1 3e-16
Cw2 td__a_50_60t0 tu__a_10_20n1 2e-16
Cw3 cu__a_10_70n0 VSS 8e-15
Cw4 td__a_50_60n1 VSS 7e-15
Cw5 cd__a_50_90n0 VSS__label11xt3 7e-15
Cw6 gu__a_80_10n0 VSS 5e-15
Cw7 gub__a_80_40n0 VSS 5.2e-15
Cw8 gd__a_90_10n0
+ VSS 5.5e-15
Cw10 sp__a_1_1n0 VSS 2e-14
Cw11 sn__a_2_1n0 VSS 3e-15
Cw12 VLP__label7xn1 VSS 3e-15
Cw13 VHN__label8xn1 VSS 3e-15
Cw14 MID__label9xn1 VSS 3e-15
Cw15 UP__label2xn1 VSS 1e-15
Cw16 DN__label3xn1 VSS 1e-15
Cw17 xdrive_up_t1__a_30_40n0 VSS 2e-15
Cw18 xdrive_up_c1 VSS 2e-15
Cw19 xdrive_down_t1__a_60_40n0 VSS 2e-15
Cw20 xdrive_down_c1__a_60_70n0 VSS 2e-15
Cw21 xdrive_up_c1__a_30_70n2 xdrive_down_c1 9e-16
Cw22 xdrive_up_a_35_45__n0 VSS 1e-15
.ends cp_branch
