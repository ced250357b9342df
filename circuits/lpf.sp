* Third-order loop filter
.subckt lpf vcp vtune vss

* set the zero with R2 and C1
* R2 = 15.5 kohm sets Icp R2 Kvco / N for a 1.1 MHz crossover, which centres the closed-loop
* bandwidth in its window over Kvco +-20% and the corners
* w = 1.41 as the bias reference resistor, so the pump current times R2 moves only with the supply
xr2 vcp zero vss sky130_fd_pr__res_high_po w=1.41 l=66.1
* C1 = 25 units of 1.82 pF = 45 pF puts the zero at 226 kHz, a fifth of the crossover
* Every bottom plate (c1) is on vss, which shorts its substrate parasitic.
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25

* filter the ripple
* C2 = 0.8 pF is small because the 1.2 pF of varactor behind R3 already acts in parallel with
* it near the crossover, and a larger C2 costs phase margin
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* add the third pole
* R3 = 5 kohm into about 1.3 pF on vtune (varactor 0.7 to 1.5 pF over the corners and the
* middle of the window, plus this plate) puts the pole between 20 and 40 MHz
xr3 vcp vtune vss sky130_fd_pr__res_high_po w=0.69 l=9.5
* C3 = 0.1 pF keeps vtune defined without the oscillator, whose varactor is most of C3
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* add wire loads
* 50 um from the pump output
cw_vcp vcp vss 5f
* 100 um to the varactor wells
cw_vtune vtune vss 10f

.ends lpf
