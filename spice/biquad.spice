* Tow-Thomas biquads of the Cretau filter
* H = -(Ra/Rc) (1 + s^2 Rb Rc C1 Cz) / (1 + s Ra Rb C1/Rd + s^2 Ra Rb C1 C2)
* Rd sits across C2, the integrator that takes Cz, and Cz comes in uncrossed:
* with Rd across C1 the zeros would take the poles' damping. The lead array Cl across Rb
* adds s Cl/Rc to the numerator and fills the notch; Cx of Cl/2 from the opposite input
* into the first summing node takes it out again.

* code drivers: each bit and its complement, the kit cells on a quiet rail
.subckt biquad_drivers band sel4 sel1
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 cz_0 cz_1 cz_2 cz_3
+ cz_4 cz_5 cz_6 ld_0 ld_1 ld_2 ld_3 ld_4
+ g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 gz_0 gz_1 gz_2 gz_3
+ gz_4 gz_5 gz_6 gl_0 gl_1 gl_2 gl_3 gl_4
+ g1n_0 g1n_1 g1n_2 g1n_3 g1n_4 g1n_5 g1n_6 g2n_0 g2n_1 g2n_2 g2n_3 g2n_4 g2n_5 g2n_6 gzn_0
+ gzn_1 gzn_2 gzn_3 gzn_4 gzn_5 gzn_6 gln_0 gln_1 gln_2 gln_3 gln_4
+ vdd vss

* quiet rail, 100k and 20 pF: a pole near 80 kHz keeps supply ripple off the switch gates, whose
* channel charge reaches the summing nodes. The capacitors are thick-oxide NMOS in inversion,
* near three times the density of cap_cmim; thin oxide leaks microamps through the 100k at fast.
xrq vdd quiet vss rppd w=0.5e-6 l=194.3e-6 m=1 b=0
xcq0 vss quiet vss vss sg13_hv_nmos w=50u l=10u ng=5 m=1
xcq1 vss quiet vss vss sg13_hv_nmos w=50u l=10u ng=5 m=1
xcq2 vss quiet vss vss sg13_hv_nmos w=50u l=10u ng=5 m=1
xcq3 vss quiet vss vss sg13_hv_nmos w=50u l=10u ng=5 m=1
xcq4 vss quiet vss vss sg13_hv_nmos w=50u l=10u ng=5 m=1
xcq5 vss quiet vss vss sg13_hv_nmos w=50u l=10u ng=5 m=1
xcq6 vss quiet vss vss sg13_hv_nmos w=50u l=10u ng=5 m=1
xcq7 vss quiet vss vss sg13_hv_nmos w=50u l=10u ng=5 m=1
xcq8 vss quiet vss vss sg13_hv_nmos w=50u l=10u ng=5 m=1
xcq9 vss quiet vss vss sg13_hv_nmos w=50u l=10u ng=5 m=1

* drivers
xsel4 sel4 band quiet vss sg13g2_inv_4
xsel1 sel1 band quiet vss sg13g2_buf_4
xdg1_0 g1_0 c1_0 quiet vss sg13g2_buf_1
xng1_0 g1n_0 c1_0 quiet vss sg13g2_inv_1
xdg1_1 g1_1 c1_1 quiet vss sg13g2_buf_1
xng1_1 g1n_1 c1_1 quiet vss sg13g2_inv_1
xdg1_2 g1_2 c1_2 quiet vss sg13g2_buf_1
xng1_2 g1n_2 c1_2 quiet vss sg13g2_inv_1
xdg1_3 g1_3 c1_3 quiet vss sg13g2_buf_1
xng1_3 g1n_3 c1_3 quiet vss sg13g2_inv_1
xdg1_4 g1_4 c1_4 quiet vss sg13g2_buf_1
xng1_4 g1n_4 c1_4 quiet vss sg13g2_inv_1
xdg1_5 g1_5 c1_5 quiet vss sg13g2_buf_2
xng1_5 g1n_5 c1_5 quiet vss sg13g2_inv_1
xdg1_6 g1_6 c1_6 quiet vss sg13g2_buf_2
xng1_6 g1n_6 c1_6 quiet vss sg13g2_inv_1
xdg2_0 g2_0 c2_0 quiet vss sg13g2_buf_1
xng2_0 g2n_0 c2_0 quiet vss sg13g2_inv_1
xdg2_1 g2_1 c2_1 quiet vss sg13g2_buf_1
xng2_1 g2n_1 c2_1 quiet vss sg13g2_inv_1
xdg2_2 g2_2 c2_2 quiet vss sg13g2_buf_1
xng2_2 g2n_2 c2_2 quiet vss sg13g2_inv_1
xdg2_3 g2_3 c2_3 quiet vss sg13g2_buf_1
xng2_3 g2n_3 c2_3 quiet vss sg13g2_inv_1
xdg2_4 g2_4 c2_4 quiet vss sg13g2_buf_1
xng2_4 g2n_4 c2_4 quiet vss sg13g2_inv_1
xdg2_5 g2_5 c2_5 quiet vss sg13g2_buf_2
xng2_5 g2n_5 c2_5 quiet vss sg13g2_inv_1
xdg2_6 g2_6 c2_6 quiet vss sg13g2_buf_2
xng2_6 g2n_6 c2_6 quiet vss sg13g2_inv_1
xdgz_0 gz_0 cz_0 quiet vss sg13g2_buf_1
xngz_0 gzn_0 cz_0 quiet vss sg13g2_inv_1
xdgz_1 gz_1 cz_1 quiet vss sg13g2_buf_1
xngz_1 gzn_1 cz_1 quiet vss sg13g2_inv_1
xdgz_2 gz_2 cz_2 quiet vss sg13g2_buf_1
xngz_2 gzn_2 cz_2 quiet vss sg13g2_inv_1
xdgz_3 gz_3 cz_3 quiet vss sg13g2_buf_1
xngz_3 gzn_3 cz_3 quiet vss sg13g2_inv_1
xdgz_4 gz_4 cz_4 quiet vss sg13g2_buf_1
xngz_4 gzn_4 cz_4 quiet vss sg13g2_inv_1
xdgz_5 gz_5 cz_5 quiet vss sg13g2_buf_1
xngz_5 gzn_5 cz_5 quiet vss sg13g2_inv_1
xdgz_6 gz_6 cz_6 quiet vss sg13g2_buf_1
xngz_6 gzn_6 cz_6 quiet vss sg13g2_inv_1
xdgl_0 gl_0 ld_0 quiet vss sg13g2_buf_1
xngl_0 gln_0 ld_0 quiet vss sg13g2_inv_1
xdgl_1 gl_1 ld_1 quiet vss sg13g2_buf_1
xngl_1 gln_1 ld_1 quiet vss sg13g2_inv_1
xdgl_2 gl_2 ld_2 quiet vss sg13g2_buf_1
xngl_2 gln_2 ld_2 quiet vss sg13g2_inv_1
xdgl_3 gl_3 ld_3 quiet vss sg13g2_buf_1
xngl_3 gln_3 ld_3 quiet vss sg13g2_inv_1
xdgl_4 gl_4 ld_4 quiet vss sg13g2_buf_1
xngl_4 gln_4 ld_4 quiet vss sg13g2_inv_1
.ends biquad_drivers

* Q 0.61: R 12 units, Rd 7 units, Cz in Cu/2. With R at 12/11 of 11 units, C1 at (11/12)^2
* and the lead at 11/12 of their 11-unit values give the same H, and C1's code stays within
* 127 down to a count of 150
.subckt biquad1 inp inn outp outn vcm ib1 ib2 band
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 cz_0 cz_1 cz_2 cz_3
+ cz_4 cz_5 cz_6 ld_0 ld_1 ld_2 ld_3 ld_4
+ vdd vss
xdrive band sel4 sel1
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 cz_0 cz_1 cz_2 cz_3
+ cz_4 cz_5 cz_6 ld_0 ld_1 ld_2 ld_3 ld_4
+ g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 gz_0 gz_1 gz_2 gz_3
+ gz_4 gz_5 gz_6 gl_0 gl_1 gl_2 gl_3 gl_4
+ g1n_0 g1n_1 g1n_2 g1n_3 g1n_4 g1n_5 g1n_6 g2n_0 g2n_1 g2n_2 g2n_3 g2n_4 g2n_5 g2n_6 gzn_0
+ gzn_1 gzn_2 gzn_3 gzn_4 gzn_5 gzn_6 gln_0 gln_1 gln_2 gln_3 gln_4
+ vdd vss biquad_drivers

* first integrator: Rc from the input, Ra from the output
xa1 x1p x1n v1p v1n vcm ib1 vdd vss ota_q1
xc1p v1p x1n g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1n_0 g1n_1 g1n_2 g1n_3 g1n_4 g1n_5 g1n_6 vss carray
xc1n v1n x1p g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1n_0 g1n_1 g1n_2 g1n_3 g1n_4 g1n_5 g1n_6 vss carray
xrcp inp x1n sel4 sel1 vss rarray_12
xrcn inn x1p sel4 sel1 vss rarray_12
xrap outp x1n sel4 sel1 vss rarray_12
xran outn x1p sel4 sel1 vss rarray_12

* second integrator: Rb crossed from the first, Rd across C2, Cz from the input
xa2 x2p x2n outp outn vcm ib2 vdd vss ota_q1
xc2p outp x2n g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2n_0 g2n_1 g2n_2 g2n_3 g2n_4 g2n_5 g2n_6 vss carray
xc2n outn x2p g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2n_0 g2n_1 g2n_2 g2n_3 g2n_4 g2n_5 g2n_6 vss carray
xrdp outp x2n sel4 sel1 vss rarray_7
xrdn outn x2p sel4 sel1 vss rarray_7
xrbp v1n x2n sel4 sel1 vss rarray_12
xrbn v1p x2p sel4 sel1 vss rarray_12
xczp inp x2n gz_0 gz_1 gz_2 gz_3 gz_4 gz_5 gz_6 gzn_0 gzn_1 gzn_2 gzn_3 gzn_4 gzn_5 gzn_6 vss carray_half
xczn inn x2p gz_0 gz_1 gz_2 gz_3 gz_4 gz_5 gz_6 gzn_0 gzn_1 gzn_2 gzn_3 gzn_4 gzn_5 gzn_6 vss carray_half

* phase lead across Rb
xldp v1n x2n gl_0 gl_1 gl_2 gl_3 gl_4 gln_0 gln_1 gln_2 gln_3 gln_4 vss carray_lead
xldn v1p x2p gl_0 gl_1 gl_2 gl_3 gl_4 gln_0 gln_1 gln_2 gln_3 gln_4 vss carray_lead

* lead cancellation: Cx = Cl/2 from the opposite input into the first summing node
xcxp inn x1n gl_0 gl_1 gl_2 gl_3 gl_4 gln_0 gln_1 gln_2 gln_3 gln_4 vss carray_cross
xcxn inp x1p gl_0 gl_1 gl_2 gl_3 gl_4 gln_0 gln_1 gln_2 gln_3 gln_4 vss carray_cross
.ends biquad1

* Q 1.45: R 9 units, Rd 13 units, Cz in Cu/2
.subckt biquad2 inp inn outp outn vcm ib1 ib2 band
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 cz_0 cz_1 cz_2 cz_3
+ cz_4 cz_5 cz_6 ld_0 ld_1 ld_2 ld_3 ld_4
+ vdd vss
xdrive band sel4 sel1
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 cz_0 cz_1 cz_2 cz_3
+ cz_4 cz_5 cz_6 ld_0 ld_1 ld_2 ld_3 ld_4
+ g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 gz_0 gz_1 gz_2 gz_3
+ gz_4 gz_5 gz_6 gl_0 gl_1 gl_2 gl_3 gl_4
+ g1n_0 g1n_1 g1n_2 g1n_3 g1n_4 g1n_5 g1n_6 g2n_0 g2n_1 g2n_2 g2n_3 g2n_4 g2n_5 g2n_6 gzn_0
+ gzn_1 gzn_2 gzn_3 gzn_4 gzn_5 gzn_6 gln_0 gln_1 gln_2 gln_3 gln_4
+ vdd vss biquad_drivers

* first integrator
xa1 x1p x1n v1p v1n vcm ib1 vdd vss ota_q2
xc1p v1p x1n g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1n_0 g1n_1 g1n_2 g1n_3 g1n_4 g1n_5 g1n_6 vss carray
xc1n v1n x1p g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1n_0 g1n_1 g1n_2 g1n_3 g1n_4 g1n_5 g1n_6 vss carray
xrcp inp x1n sel4 sel1 vss rarray_9
xrcn inn x1p sel4 sel1 vss rarray_9
xrap outp x1n sel4 sel1 vss rarray_9
xran outn x1p sel4 sel1 vss rarray_9

* second integrator
xa2 x2p x2n outp outn vcm ib2 vdd vss ota_q2
xc2p outp x2n g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2n_0 g2n_1 g2n_2 g2n_3 g2n_4 g2n_5 g2n_6 vss carray
xc2n outn x2p g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2n_0 g2n_1 g2n_2 g2n_3 g2n_4 g2n_5 g2n_6 vss carray
xrdp outp x2n sel4 sel1 vss rarray_13
xrdn outn x2p sel4 sel1 vss rarray_13
xrbp v1n x2n sel4 sel1 vss rarray_9
xrbn v1p x2p sel4 sel1 vss rarray_9
xczp inp x2n gz_0 gz_1 gz_2 gz_3 gz_4 gz_5 gz_6 gzn_0 gzn_1 gzn_2 gzn_3 gzn_4 gzn_5 gzn_6 vss carray_half
xczn inn x2p gz_0 gz_1 gz_2 gz_3 gz_4 gz_5 gz_6 gzn_0 gzn_1 gzn_2 gzn_3 gzn_4 gzn_5 gzn_6 vss carray_half

* phase lead
xldp v1n x2n gl_0 gl_1 gl_2 gl_3 gl_4 gln_0 gln_1 gln_2 gln_3 gln_4 vss carray_lead
xldn v1p x2p gl_0 gl_1 gl_2 gl_3 gl_4 gln_0 gln_1 gln_2 gln_3 gln_4 vss carray_lead

* lead cancellation: Cx = Cl/2 from the opposite input into the first summing node
xcxp inn x1n gl_0 gl_1 gl_2 gl_3 gl_4 gln_0 gln_1 gln_2 gln_3 gln_4 vss carray_cross
xcxn inp x1p gl_0 gl_1 gl_2 gl_3 gl_4 gln_0 gln_1 gln_2 gln_3 gln_4 vss carray_cross
.ends biquad2

* Q 5.04: R 9 units, Rd 45 units, Cz in Cu/8
.subckt biquad3 inp inn outp outn vcm ib1 ib2 band
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 cz_0 cz_1 cz_2 cz_3
+ cz_4 cz_5 cz_6 ld_0 ld_1 ld_2 ld_3 ld_4
+ vdd vss
xdrive band sel4 sel1
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 cz_0 cz_1 cz_2 cz_3
+ cz_4 cz_5 cz_6 ld_0 ld_1 ld_2 ld_3 ld_4
+ g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 gz_0 gz_1 gz_2 gz_3
+ gz_4 gz_5 gz_6 gl_0 gl_1 gl_2 gl_3 gl_4
+ g1n_0 g1n_1 g1n_2 g1n_3 g1n_4 g1n_5 g1n_6 g2n_0 g2n_1 g2n_2 g2n_3 g2n_4 g2n_5 g2n_6 gzn_0
+ gzn_1 gzn_2 gzn_3 gzn_4 gzn_5 gzn_6 gln_0 gln_1 gln_2 gln_3 gln_4
+ vdd vss biquad_drivers

* first integrator
xa1 x1p x1n v1p v1n vcm ib1 vdd vss ota_q3
xc1p v1p x1n g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1n_0 g1n_1 g1n_2 g1n_3 g1n_4 g1n_5 g1n_6 vss carray
xc1n v1n x1p g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1n_0 g1n_1 g1n_2 g1n_3 g1n_4 g1n_5 g1n_6 vss carray
xrcp inp x1n sel4 sel1 vss rarray_9
xrcn inn x1p sel4 sel1 vss rarray_9
xrap outp x1n sel4 sel1 vss rarray_9
xran outn x1p sel4 sel1 vss rarray_9

* second integrator
xa2 x2p x2n outp outn vcm ib2 vdd vss ota_q3
xc2p outp x2n g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2n_0 g2n_1 g2n_2 g2n_3 g2n_4 g2n_5 g2n_6 vss carray
xc2n outn x2p g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2n_0 g2n_1 g2n_2 g2n_3 g2n_4 g2n_5 g2n_6 vss carray
xrdp outp x2n sel4 sel1 vss rarray_45
xrdn outn x2p sel4 sel1 vss rarray_45
xrbp v1n x2n sel4 sel1 vss rarray_9
xrbn v1p x2p sel4 sel1 vss rarray_9
xczp inp x2n gz_0 gz_1 gz_2 gz_3 gz_4 gz_5 gz_6 gzn_0 gzn_1 gzn_2 gzn_3 gzn_4 gzn_5 gzn_6 vss carray_eighth
xczn inn x2p gz_0 gz_1 gz_2 gz_3 gz_4 gz_5 gz_6 gzn_0 gzn_1 gzn_2 gzn_3 gzn_4 gzn_5 gzn_6 vss carray_eighth

* phase lead
xldp v1n x2n gl_0 gl_1 gl_2 gl_3 gl_4 gln_0 gln_1 gln_2 gln_3 gln_4 vss carray_lead
xldn v1p x2p gl_0 gl_1 gl_2 gl_3 gl_4 gln_0 gln_1 gln_2 gln_3 gln_4 vss carray_lead

* lead cancellation: Cx = Cl/2 from the opposite input into the first summing node
xcxp inn x1n gl_0 gl_1 gl_2 gl_3 gl_4 gln_0 gln_1 gln_2 gln_3 gln_4 vss carray_cross
xcxn inp x1p gl_0 gl_1 gl_2 gl_3 gl_4 gln_0 gln_1 gln_2 gln_3 gln_4 vss carray_cross
.ends biquad3
