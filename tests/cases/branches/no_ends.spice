* fuse_section as compact_section.spice, cut short after MQ
.subckt fuse_section VDD VSS VIN VOUT V1 VT VA
XO1MT_0 o1_vc VT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=25.6
XO1MT_dummy_0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=4
XO1MP1_0 o1_PM o1_PM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.41 l=53.6
XO1MP2_0 V1 o1_PM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.41 l=53.6
XO1MVSS_dummy VSS VDD VSS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XO1MS1_0 o1_vc o1_a1 o1_a1 o1_vc sky130_fd_pr__pfet_01v8_lvt w=7.11 l=8.86
XO1MS2_0 o1_vc o1_a2 o1_a2 o1_vc sky130_fd_pr__pfet_01v8_lvt w=7.11 l=8.86
XO1MS3_0 o1_vc o1_a3 o1_a3 o1_vc sky130_fd_pr__pfet_01v8_lvt w=15.36 l=2.52
XO1MW1_0 o1_a1 o1_G1 o1_G1 VIN sky130_fd_pr__pfet_01v8_lvt w=7.32 l=2.29
XO1MW2_0 o1_a2 o1_G2 o1_G2 V1 sky130_fd_pr__pfet_01v8_lvt w=7.32 l=2.29
XO1MB1_0 o1_a3 o1_G1 o1_m VIN sky130_fd_pr__pfet_01v8_lvt w=5.11 l=1.69
XO1MB2_0 o1_m o1_G2 VSS V1 sky130_fd_pr__pfet_01v8_lvt w=5.11 l=1.69
XO1MG1_0 VSS o1_G1 o1_G1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.94 l=3.66
XO1MN1_0 VSS o1_G1 o1_k1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.94 l=3.66
XO1MG2_0 VSS o1_G2 o1_G2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.94 l=3.66
XO1MN2_0 VSS o1_G2 o1_k2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.94 l=3.66
XO1MK1_0 o1_k1 VCAS V1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XO1MK2_0 o1_k2 VCAS o1_PM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XO2MT_0 o2_vc VT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=25.6
XO2MT_dummy_0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=4
XO2MP1_0 o2_PM o2_PM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.41 l=53.6
XO2MP2_0 VOUT o2_PM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.41 l=53.6
XO2MVSS_dummy VSS VDD VSS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XO2MS1_0 o2_vc o2_a1 o2_a1 o2_vc sky130_fd_pr__pfet_01v8_lvt w=7.11 l=8.86
XO2MS2_0 o2_vc o2_a2 o2_a2 o2_vc sky130_fd_pr__pfet_01v8_lvt w=7.11 l=8.86
XO2MS3_0 o2_vc o2_a3 o2_a3 o2_vc sky130_fd_pr__pfet_01v8_lvt w=15.36 l=2.52
XO2MW1_0 o2_a1 o2_G1 o2_G1 V1 sky130_fd_pr__pfet_01v8_lvt w=7.32 l=2.29
XO2MW2_0 o2_a2 o2_G2 o2_G2 VOUT sky130_fd_pr__pfet_01v8_lvt w=7.32 l=2.29
XO2MB1_0 o2_a3 o2_G1 o2_m V1 sky130_fd_pr__pfet_01v8_lvt w=5.11 l=1.69
XO2MB2_0 o2_m o2_G2 VSS VOUT sky130_fd_pr__pfet_01v8_lvt w=5.11 l=1.69
XO2MG1_0 VSS o2_G1 o2_G1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.94 l=3.66
XO2MN1_0 VSS o2_G1 VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=2.94 l=3.66
XO2MG2_0 VSS o2_G2 o2_G2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.94 l=3.66
XO2MN2_0 VSS o2_G2 o2_PM VSS sky130_fd_pr__nfet_01v8_lvt w=2.94 l=3.66
XMC1_0 c1 VCAS o1_PM VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XMF1_0 f1 o2_G1 c1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=2
XMF2_0 VA o2_G2 f1 VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=2
XMC3_0 c3 VCAS V1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XMF3_0 f2 o2_G2 c3 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=2
XMF4_0 VA o2_G1 f2 VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=2
XMQ_0 VCAS VT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=80
