* Resonator core

.subckt resonator vdd vss vg1p vg1n o1p o1n o2p o2n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb int_rst vbn vbp vbcn vbcp vbref

* reset polarity
xrstinvn int_rstb int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives four small gates
xrstinvp int_rstb int_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives four small gates

* first integrator
xota1 vdd vss vg1n vg1p o1p o1n cmc1 vbn vbp vbcn vbcp ota
xcmfb1 vdd vss o1p o1n cmc1 vcm vbref ph1 ph1b ph2 ph2b cmfb
* Cf1, 16 units
xcf1p_1 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_2 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_3 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_4 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_5 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_6 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_7 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_8 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_9 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_10 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_11 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_12 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_13 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_14 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_15 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1p_16 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Cf1, 16 units
xcf1n_1 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_2 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_3 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_4 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_5 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_6 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_7 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_8 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_9 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_10 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_11 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_12 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_13 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_14 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_15 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf1n_16 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrst1pn vg1p int_rst o1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to keep strays across Cf1 low, 8 clocks to reset
xrst1pp vg1p int_rstb o1p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to keep strays across Cf1 low, 8 clocks to reset
xrst1nn vg1n int_rst o1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to keep strays across Cf1 low, 8 clocks to reset
xrst1np vg1n int_rstb o1n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to keep strays across Cf1 low, 8 clocks to reset

* hold load on o1, phase 2 only
xcd1p d1p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1.0 pF holds the hold-phase margin near 70 deg
xcd1n d1n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1.0 pF holds the hold-phase margin near 70 deg
xsd1pn o1p ph2 d1p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ its 150 Ohm at tt adds a zero near the hold crossover
xsd1pp o1p ph2b d1p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ its 150 Ohm at tt adds a zero near the hold crossover
xsd1nn o1n ph2 d1n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ its 150 Ohm at tt adds a zero near the hold crossover
xsd1np o1n ph2b d1n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ its 150 Ohm at tt adds a zero near the hold crossover

* C2 branch, uncrossed
* C2, 16 units
xc2p_1 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_2 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_3 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_4 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_5 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_6 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_7 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_8 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_9 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_10 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_11 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_12 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_13 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_14 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_15 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2p_16 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* C2, 16 units
xc2n_1 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_2 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_3 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_4 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_5 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_6 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_7 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_8 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_9 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_10 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_11 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_12 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_13 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_14 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_15 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2n_16 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xs2opn b2p ph1 o1p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold
xs2opp b2p ph1b o1p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold
xs2bpn b2p ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold
xs2bpp b2p ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold
xs2tpn t2p ph1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold
xs2tpp t2p ph1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold
xs2gpn vg2p ph2e t2p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold, small to spare vg2
xs2gpp vg2p ph2eb t2p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold, small to spare vg2
xs2onn b2n ph1 o1n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold
xs2onp b2n ph1b o1n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold
xs2bnn b2n ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold
xs2bnp b2n ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold
xs2tnn t2n ph1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold
xs2tnp t2n ph1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold
xs2gnn vg2n ph2e t2n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold, small to spare vg2
xs2gnp vg2n ph2eb t2n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.8 ns into C2 at ss_cold, small to spare vg2

* second integrator
xota2 vdd vss vg2n vg2p o2p o2n cmc2 vbn vbp vbcn vbcp ota
xcmfb2 vdd vss o2p o2n cmc2 vcm vbref ph1 ph1b ph2 ph2b cmfb
* Cf2, 8 units
xcf2p_1 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2p_2 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2p_3 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2p_4 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2p_5 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2p_6 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2p_7 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2p_8 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Cf2, 8 units
xcf2n_1 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2n_2 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2n_3 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2n_4 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2n_5 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2n_6 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2n_7 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcf2n_8 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrst2pn vg2p int_rst o2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to keep strays across Cf2 low, 8 clocks to reset
xrst2pp vg2p int_rstb o2p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to keep strays across Cf2 low, 8 clocks to reset
xrst2nn vg2n int_rst o2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to keep strays across Cf2 low, 8 clocks to reset
xrst2np vg2n int_rstb o2n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to keep strays across Cf2 low, 8 clocks to reset

* hold load on o2
xcl2p z2p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.55 pF, least load that keeps the hold-phase margin above 60 deg
xcl2n z2n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.55 pF, least load that keeps the hold-phase margin above 60 deg
xrz2p o2p z2p vss sky130_fd_pr__res_high_po w=1.41 l=1 $ about 500 Ohm, zero near the hold crossover
xrz2n o2n z2n vss sky130_fd_pr__res_high_po w=1.41 l=1 $ about 500 Ohm, zero near the hold crossover

* T-structure from o2p into vg1n
* Ca, 39 units
* The extracted ring is centred by the triple (Ca, Cb, Cc). Nominal rings of
* the extracted core at tt, ss_cold, ff_hot and ss at 125 C: (39, 10, 36)
* 3.0044, 3.0089, 2.9942 and 3.0043 MHz; (39, 9, 35) 2.9955 and 3.0000 MHz at
* tt and ss_cold. The chosen triple puts ff_hot and ss_cold equally far inside
* the window.
xcap_1 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_2 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_3 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_4 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_5 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_6 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_7 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_8 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_9 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_10 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_11 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_12 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_13 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_14 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_15 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_16 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_17 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_18 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_19 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_20 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_21 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_22 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_23 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_24 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_25 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_26 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_27 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_28 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_29 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_30 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_31 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_32 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_33 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_34 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_35 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_36 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_37 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_38 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_39 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Cb, 10 units
xcbp_1 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbp_2 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbp_3 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbp_4 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbp_5 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbp_6 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbp_7 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbp_8 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbp_9 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbp_10 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Cc, 36 units
* Its bottom plate carries about 306 fF of strays in the extraction, most of
* it to vss, and joins vg1 in phase 1, so INT1's feedback factor is 0.304
* with it and 0.330 without.
xccp_1 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_2 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_3 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_4 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_5 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_6 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_7 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_8 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_9 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_10 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_11 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_12 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_13 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_14 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_15 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_16 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_17 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_18 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_19 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_20 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_21 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_22 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_23 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_24 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_25 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_26 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_27 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_28 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_29 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_30 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_31 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_32 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_33 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_34 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_35 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccp_36 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xsaopn bap ph2 o2p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 0.9 ns into Ca at ss_cold
xsaopp bap ph2b o2p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 0.9 ns into Ca at ss_cold
xsabpn bap ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 0.9 ns into Ca at ss_cold
xsabpp bap ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 0.9 ns into Ca at ss_cold
xscbpn bcp ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1.7 ns into Cc at ss_cold
xscbpp bcp ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1.7 ns into Cc at ss_cold
xscgpn vg1n ph1e bcp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1.7 ns into Cc at ss_cold
xscgpp vg1n ph1eb bcp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1.7 ns into Cc at ss_cold
xsmpn mp ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 3.2 ns into 6.1 pF at ss_cold, small for Cp
xsmpp mp ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 3.2 ns into 6.1 pF at ss_cold, small for Cp

* T-structure from o2n into vg1p
* Ca, 39 units
xcan_1 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_2 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_3 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_4 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_5 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_6 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_7 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_8 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_9 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_10 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_11 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_12 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_13 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_14 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_15 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_16 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_17 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_18 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_19 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_20 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_21 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_22 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_23 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_24 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_25 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_26 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_27 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_28 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_29 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_30 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_31 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_32 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_33 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_34 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_35 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_36 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_37 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_38 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan_39 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Cb, 10 units
xcbn_1 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbn_2 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbn_3 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbn_4 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbn_5 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbn_6 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbn_7 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbn_8 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbn_9 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbn_10 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Cc, 36 units
xccn_1 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_2 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_3 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_4 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_5 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_6 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_7 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_8 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_9 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_10 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_11 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_12 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_13 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_14 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_15 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_16 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_17 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_18 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_19 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_20 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_21 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_22 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_23 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_24 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_25 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_26 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_27 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_28 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_29 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_30 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_31 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_32 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_33 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_34 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_35 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn_36 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xsaonn ban ph2 o2n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 0.9 ns into Ca at ss_cold
xsaonp ban ph2b o2n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 0.9 ns into Ca at ss_cold
xsabnn ban ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 0.9 ns into Ca at ss_cold
xsabnp ban ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 0.9 ns into Ca at ss_cold
xscbnn bcn ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1.7 ns into Cc at ss_cold
xscbnp bcn ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1.7 ns into Cc at ss_cold
xscgnn vg1p ph1e bcn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1.7 ns into Cc at ss_cold
xscgnp vg1p ph1eb bcn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1.7 ns into Cc at ss_cold
xsmnn mn ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 3.2 ns into 6.1 pF at ss_cold, small for Cp
xsmnp mn ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 3.2 ns into 6.1 pF at ss_cold, small for Cp

.ends resonator
