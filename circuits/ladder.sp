* Window ladder
.subckt ladder code0 code1 code2 code3 code4 code5 code6 code7 code8 vrefp vrefn vdd vss

* invert the fine code
* minimum inverters, they drive only 1 um tree gates
xinv0n code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0p code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1n code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3n code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3p code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* drive the coarse lines, make before break
* The pull-ups are 2 um and the pull-downs 0.42 um, so a line rises in about 0.2 ns and falls
* in about 1 ns. A cell's closing switch is then on before its opening switch lets go, and the
* string never opens while the code changes.
xpre4n code4n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre4p code4n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrue4n code4t code4n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrue4p code4t code4n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp4n code4b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcomp4p code4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre5n code5n code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre5p code5n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrue5n code5t code5n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrue5p code5t code5n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp5n code5b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcomp5p code5b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre6n code6n code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre6p code6n code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrue6n code6t code6n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrue6p code6t code6n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp6n code6b code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcomp6p code6b code6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre7n code7n code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre7p code7n code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrue7n code7t code7n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrue7p code7t code7n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp7n code7b code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcomp7p code7b code7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre8n code8n code8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre8p code8n code8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrue8n code8t code8n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrue8p code8t code8n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp8n code8b code8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcomp8p code8b code8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vrefp string, tap k
* end resistors, narrow to keep their capacitance small
xpend0 vss p_e0 vss sky130_fd_pr__res_high_po w=0.35 l=93.617
xpend1 p_e1 vdd vss sky130_fd_pr__res_high_po w=0.35 l=93.617

* lower arm, bits 8 down to 4
* A cell adds its weight while its bit is 1. Every weight is a chain of identical 2 kOhm units
* because the poly heads have no temperature coefficient, so one long resistor would drift
* against a chain. The 8/0.5 native switches pass the whole window from a 1.71 V gate. Wider
* ones lower the DNL but their capacitance slows the string.
xplo8a p_e0 code8t p_lo8_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplo8b p_e0 code8b p_lo8 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplo8r0 p_lo8_s p_lo8_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r1 p_lo8_1 p_lo8_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r2 p_lo8_2 p_lo8_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r3 p_lo8_3 p_lo8_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r4 p_lo8_4 p_lo8_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r5 p_lo8_5 p_lo8_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r6 p_lo8_6 p_lo8_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r7 p_lo8_7 p_lo8_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r8 p_lo8_8 p_lo8_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r9 p_lo8_9 p_lo8_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r10 p_lo8_10 p_lo8_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r11 p_lo8_11 p_lo8_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r12 p_lo8_12 p_lo8_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r13 p_lo8_13 p_lo8_14 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r14 p_lo8_14 p_lo8_15 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo8r15 p_lo8_15 p_lo8 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo7a p_lo8 code7t p_lo7_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplo7b p_lo8 code7b p_lo7 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplo7r0 p_lo7_s p_lo7_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo7r1 p_lo7_1 p_lo7_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo7r2 p_lo7_2 p_lo7_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo7r3 p_lo7_3 p_lo7_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo7r4 p_lo7_4 p_lo7_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo7r5 p_lo7_5 p_lo7_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo7r6 p_lo7_6 p_lo7_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo7r7 p_lo7_7 p_lo7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo6a p_lo7 code6t p_lo6_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplo6b p_lo7 code6b p_lo6 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplo6r0 p_lo6_s p_lo6_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo6r1 p_lo6_1 p_lo6_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo6r2 p_lo6_2 p_lo6_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo6r3 p_lo6_3 p_lo6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo5a p_lo6 code5t p_lo5_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplo5b p_lo6 code5b p_lo5 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplo5r0 p_lo5_s p_lo5_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo5r1 p_lo5_1 p_lo5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xplo4a p_lo5 code4t p_lo4_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplo4b p_lo5 code4b p_lo4 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplo4r0 p_lo4_s p_lo4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466

* fine segment
* Sixteen tapped units in parallel with 16/15 of a unit make exactly one unit.
xpshunt p_lo4 p_y vss sky130_fd_pr__res_high_po w=1.41 l=8.044
xpfine0 p_lo4 p_t1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine1 p_t1 p_t2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine2 p_t2 p_t3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine3 p_t3 p_t4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine4 p_t4 p_t5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine5 p_t5 p_t6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine6 p_t6 p_t7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine7 p_t7 p_t8 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine8 p_t8 p_t9 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine9 p_t9 p_t10 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine10 p_t10 p_t11 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine11 p_t11 p_t12 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine12 p_t12 p_t13 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine13 p_t13 p_t14 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine14 p_t14 p_t15 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xpfine15 p_t15 p_y vss sky130_fd_pr__res_high_po w=1.41 l=7.466

* upper arm, bits 4 up to 8, each cell in while its bit is 0
xphi4a p_y code4b p_hi4_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphi4b p_y code4t p_hi4 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphi4r0 p_hi4_s p_hi4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi5a p_hi4 code5b p_hi5_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphi5b p_hi4 code5t p_hi5 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphi5r0 p_hi5_s p_hi5_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi5r1 p_hi5_1 p_hi5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi6a p_hi5 code6b p_hi6_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphi6b p_hi5 code6t p_hi6 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphi6r0 p_hi6_s p_hi6_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi6r1 p_hi6_1 p_hi6_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi6r2 p_hi6_2 p_hi6_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi6r3 p_hi6_3 p_hi6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi7a p_hi6 code7b p_hi7_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphi7b p_hi6 code7t p_hi7 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphi7r0 p_hi7_s p_hi7_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi7r1 p_hi7_1 p_hi7_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi7r2 p_hi7_2 p_hi7_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi7r3 p_hi7_3 p_hi7_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi7r4 p_hi7_4 p_hi7_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi7r5 p_hi7_5 p_hi7_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi7r6 p_hi7_6 p_hi7_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi7r7 p_hi7_7 p_hi7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8a p_hi7 code8b p_hi8_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphi8b p_hi7 code8t p_e1 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphi8r0 p_hi8_s p_hi8_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r1 p_hi8_1 p_hi8_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r2 p_hi8_2 p_hi8_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r3 p_hi8_3 p_hi8_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r4 p_hi8_4 p_hi8_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r5 p_hi8_5 p_hi8_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r6 p_hi8_6 p_hi8_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r7 p_hi8_7 p_hi8_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r8 p_hi8_8 p_hi8_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r9 p_hi8_9 p_hi8_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r10 p_hi8_10 p_hi8_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r11 p_hi8_11 p_hi8_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r12 p_hi8_12 p_hi8_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r13 p_hi8_13 p_hi8_14 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r14 p_hi8_14 p_hi8_15 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xphi8r15 p_hi8_15 p_e1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466

* fine tap tree
* No DC current flows in the tree, so 1/0.5 native switches do.
xptree0_0 p_lo4 code0b p_m0_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_1 p_t1 code0 p_m0_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_2 p_t2 code0b p_m0_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_3 p_t3 code0 p_m0_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_4 p_t4 code0b p_m0_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_5 p_t5 code0 p_m0_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_6 p_t6 code0b p_m0_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_7 p_t7 code0 p_m0_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_8 p_t8 code0b p_m0_4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_9 p_t9 code0 p_m0_4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_10 p_t10 code0b p_m0_5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_11 p_t11 code0 p_m0_5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_12 p_t12 code0b p_m0_6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_13 p_t13 code0 p_m0_6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_14 p_t14 code0b p_m0_7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_15 p_t15 code0 p_m0_7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_0 p_m0_0 code1b p_m1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_1 p_m0_1 code1 p_m1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_2 p_m0_2 code1b p_m1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_3 p_m0_3 code1 p_m1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_4 p_m0_4 code1b p_m1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_5 p_m0_5 code1 p_m1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_6 p_m0_6 code1b p_m1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_7 p_m0_7 code1 p_m1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree2_0 p_m1_0 code2b p_m2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree2_1 p_m1_1 code2 p_m2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree2_2 p_m1_2 code2b p_m2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree2_3 p_m1_3 code2 p_m2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree3_0 p_m2_0 code3b vrefp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree3_1 p_m2_1 code3 vrefp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vrefn string, the same with the code inverted, tap 511 - k
* end resistors, narrow to keep their capacitance small
xnend0 vss n_e0 vss sky130_fd_pr__res_high_po w=0.35 l=93.617
xnend1 n_e1 vdd vss sky130_fd_pr__res_high_po w=0.35 l=93.617

* lower arm, bits 8 down to 4
xnlo8a n_e0 code8b n_lo8_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnlo8b n_e0 code8t n_lo8 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnlo8r0 n_lo8_s n_lo8_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r1 n_lo8_1 n_lo8_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r2 n_lo8_2 n_lo8_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r3 n_lo8_3 n_lo8_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r4 n_lo8_4 n_lo8_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r5 n_lo8_5 n_lo8_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r6 n_lo8_6 n_lo8_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r7 n_lo8_7 n_lo8_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r8 n_lo8_8 n_lo8_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r9 n_lo8_9 n_lo8_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r10 n_lo8_10 n_lo8_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r11 n_lo8_11 n_lo8_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r12 n_lo8_12 n_lo8_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r13 n_lo8_13 n_lo8_14 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r14 n_lo8_14 n_lo8_15 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo8r15 n_lo8_15 n_lo8 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo7a n_lo8 code7b n_lo7_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnlo7b n_lo8 code7t n_lo7 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnlo7r0 n_lo7_s n_lo7_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo7r1 n_lo7_1 n_lo7_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo7r2 n_lo7_2 n_lo7_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo7r3 n_lo7_3 n_lo7_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo7r4 n_lo7_4 n_lo7_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo7r5 n_lo7_5 n_lo7_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo7r6 n_lo7_6 n_lo7_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo7r7 n_lo7_7 n_lo7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo6a n_lo7 code6b n_lo6_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnlo6b n_lo7 code6t n_lo6 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnlo6r0 n_lo6_s n_lo6_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo6r1 n_lo6_1 n_lo6_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo6r2 n_lo6_2 n_lo6_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo6r3 n_lo6_3 n_lo6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo5a n_lo6 code5b n_lo5_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnlo5b n_lo6 code5t n_lo5 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnlo5r0 n_lo5_s n_lo5_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo5r1 n_lo5_1 n_lo5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnlo4a n_lo5 code4b n_lo4_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnlo4b n_lo5 code4t n_lo4 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnlo4r0 n_lo4_s n_lo4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466

* fine segment
xnshunt n_lo4 n_y vss sky130_fd_pr__res_high_po w=1.41 l=8.044
xnfine0 n_lo4 n_t1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine1 n_t1 n_t2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine2 n_t2 n_t3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine3 n_t3 n_t4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine4 n_t4 n_t5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine5 n_t5 n_t6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine6 n_t6 n_t7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine7 n_t7 n_t8 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine8 n_t8 n_t9 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine9 n_t9 n_t10 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine10 n_t10 n_t11 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine11 n_t11 n_t12 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine12 n_t12 n_t13 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine13 n_t13 n_t14 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine14 n_t14 n_t15 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnfine15 n_t15 n_y vss sky130_fd_pr__res_high_po w=1.41 l=7.466

* upper arm, bits 4 up to 8, each cell in while its bit is 0
xnhi4a n_y code4t n_hi4_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnhi4b n_y code4b n_hi4 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnhi4r0 n_hi4_s n_hi4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi5a n_hi4 code5t n_hi5_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnhi5b n_hi4 code5b n_hi5 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnhi5r0 n_hi5_s n_hi5_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi5r1 n_hi5_1 n_hi5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi6a n_hi5 code6t n_hi6_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnhi6b n_hi5 code6b n_hi6 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnhi6r0 n_hi6_s n_hi6_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi6r1 n_hi6_1 n_hi6_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi6r2 n_hi6_2 n_hi6_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi6r3 n_hi6_3 n_hi6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi7a n_hi6 code7t n_hi7_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnhi7b n_hi6 code7b n_hi7 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnhi7r0 n_hi7_s n_hi7_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi7r1 n_hi7_1 n_hi7_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi7r2 n_hi7_2 n_hi7_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi7r3 n_hi7_3 n_hi7_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi7r4 n_hi7_4 n_hi7_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi7r5 n_hi7_5 n_hi7_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi7r6 n_hi7_6 n_hi7_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi7r7 n_hi7_7 n_hi7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8a n_hi7 code8t n_hi8_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnhi8b n_hi7 code8b n_e1 vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnhi8r0 n_hi8_s n_hi8_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r1 n_hi8_1 n_hi8_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r2 n_hi8_2 n_hi8_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r3 n_hi8_3 n_hi8_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r4 n_hi8_4 n_hi8_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r5 n_hi8_5 n_hi8_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r6 n_hi8_6 n_hi8_7 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r7 n_hi8_7 n_hi8_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r8 n_hi8_8 n_hi8_9 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r9 n_hi8_9 n_hi8_10 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r10 n_hi8_10 n_hi8_11 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r11 n_hi8_11 n_hi8_12 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r12 n_hi8_12 n_hi8_13 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r13 n_hi8_13 n_hi8_14 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r14 n_hi8_14 n_hi8_15 vss sky130_fd_pr__res_high_po w=1.41 l=7.466
xnhi8r15 n_hi8_15 n_e1 vss sky130_fd_pr__res_high_po w=1.41 l=7.466

* fine tap tree
xntree0_0 n_lo4 code0 n_m0_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_1 n_t1 code0b n_m0_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_2 n_t2 code0 n_m0_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_3 n_t3 code0b n_m0_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_4 n_t4 code0 n_m0_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_5 n_t5 code0b n_m0_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_6 n_t6 code0 n_m0_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_7 n_t7 code0b n_m0_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_8 n_t8 code0 n_m0_4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_9 n_t9 code0b n_m0_4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_10 n_t10 code0 n_m0_5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_11 n_t11 code0b n_m0_5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_12 n_t12 code0 n_m0_6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_13 n_t13 code0b n_m0_6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_14 n_t14 code0 n_m0_7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_15 n_t15 code0b n_m0_7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_0 n_m0_0 code1 n_m1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_1 n_m0_1 code1b n_m1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_2 n_m0_2 code1 n_m1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_3 n_m0_3 code1b n_m1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_4 n_m0_4 code1 n_m1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_5 n_m0_5 code1b n_m1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_6 n_m0_6 code1 n_m1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_7 n_m0_7 code1b n_m1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree2_0 n_m1_0 code2 n_m2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree2_1 n_m1_1 code2b n_m2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree2_2 n_m1_2 code2 n_m2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree2_3 n_m1_3 code2b n_m2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree3_0 n_m2_0 code3 vrefn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree3_1 n_m2_1 code3b vrefn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, 100 um routes to the comparator
cw_vrefp vrefp vss 10f
cw_vrefn vrefn vss 10f
.ends ladder
