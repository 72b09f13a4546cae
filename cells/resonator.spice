* Resonator core

.subckt resonator vdd vss vg1p vg1n o1p o1n o2p o2n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb int_rst vbn vbp vbcn vbcp

* reset polarity
xrstinvn int_rstb int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives four small gates
xrstinvp int_rstb int_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives four small gates

* first integrator
xota1 vdd vss vg1n vg1p o1p o1n cmc1 vbn vbp vbcn vbcp ota
xcmfb1 vdd vss o1p o1n cmc1 vcm vbn ph1 ph1b ph2 ph2b cmfb
xcf1p_1 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_2 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_3 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_4 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_5 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_6 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_7 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_8 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_9 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_10 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_11 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_12 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_13 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_14 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_15 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1p_16 vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
cb_cf1p_1 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_2 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_3 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_4 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_5 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_6 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_7 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_8 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_9 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_10 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_11 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_12 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_13 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_14 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_15 o1p vss 2f $ estimated m3 bottom plate
cb_cf1p_16 o1p vss 2f $ estimated m3 bottom plate
xcf1n_1 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_2 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_3 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_4 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_5 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_6 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_7 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_8 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_9 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_10 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_11 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_12 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_13 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_14 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_15 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
xcf1n_16 vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf1, 16 U
cb_cf1n_1 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_2 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_3 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_4 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_5 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_6 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_7 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_8 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_9 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_10 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_11 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_12 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_13 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_14 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_15 o1n vss 2f $ estimated m3 bottom plate
cb_cf1n_16 o1n vss 2f $ estimated m3 bottom plate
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
xc2p_1 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_2 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_3 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_4 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_5 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_6 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_7 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_8 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_9 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_10 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_11 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_12 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_13 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_14 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_15 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2p_16 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
cb_c2p_1 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_2 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_3 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_4 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_5 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_6 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_7 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_8 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_9 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_10 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_11 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_12 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_13 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_14 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_15 b2p vss 2f $ estimated m3 bottom plate
cb_c2p_16 b2p vss 2f $ estimated m3 bottom plate
xc2n_1 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_2 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_3 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_4 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_5 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_6 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_7 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_8 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_9 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_10 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_11 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_12 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_13 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_14 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_15 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
xc2n_16 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ C2, 16 U
cb_c2n_1 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_2 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_3 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_4 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_5 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_6 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_7 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_8 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_9 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_10 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_11 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_12 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_13 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_14 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_15 b2n vss 2f $ estimated m3 bottom plate
cb_c2n_16 b2n vss 2f $ estimated m3 bottom plate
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
xcmfb2 vdd vss o2p o2n cmc2 vcm vbn ph1 ph1b ph2 ph2b cmfb
xcf2p_1 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2p_2 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2p_3 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2p_4 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2p_5 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2p_6 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2p_7 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2p_8 vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
cb_cf2p_1 o2p vss 2f $ estimated m3 bottom plate
cb_cf2p_2 o2p vss 2f $ estimated m3 bottom plate
cb_cf2p_3 o2p vss 2f $ estimated m3 bottom plate
cb_cf2p_4 o2p vss 2f $ estimated m3 bottom plate
cb_cf2p_5 o2p vss 2f $ estimated m3 bottom plate
cb_cf2p_6 o2p vss 2f $ estimated m3 bottom plate
cb_cf2p_7 o2p vss 2f $ estimated m3 bottom plate
cb_cf2p_8 o2p vss 2f $ estimated m3 bottom plate
xcf2n_1 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2n_2 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2n_3 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2n_4 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2n_5 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2n_6 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2n_7 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
xcf2n_8 vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cf2, 8 U
cb_cf2n_1 o2n vss 2f $ estimated m3 bottom plate
cb_cf2n_2 o2n vss 2f $ estimated m3 bottom plate
cb_cf2n_3 o2n vss 2f $ estimated m3 bottom plate
cb_cf2n_4 o2n vss 2f $ estimated m3 bottom plate
cb_cf2n_5 o2n vss 2f $ estimated m3 bottom plate
cb_cf2n_6 o2n vss 2f $ estimated m3 bottom plate
cb_cf2n_7 o2n vss 2f $ estimated m3 bottom plate
cb_cf2n_8 o2n vss 2f $ estimated m3 bottom plate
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
xcap_1 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_2 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_3 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_4 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_5 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_6 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_7 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_8 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_9 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_10 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_11 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_12 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_13 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_14 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_15 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_16 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_17 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_18 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_19 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_20 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_21 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_22 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_23 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_24 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_25 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_26 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_27 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_28 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_29 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_30 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_31 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_32 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_33 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_34 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_35 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_36 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcap_37 mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U, one over the plan: the ring read -0.37 % at tt with 36, 9, 36
cb_cap_1 bap vss 2f $ estimated m3 bottom plate
cb_cap_2 bap vss 2f $ estimated m3 bottom plate
cb_cap_3 bap vss 2f $ estimated m3 bottom plate
cb_cap_4 bap vss 2f $ estimated m3 bottom plate
cb_cap_5 bap vss 2f $ estimated m3 bottom plate
cb_cap_6 bap vss 2f $ estimated m3 bottom plate
cb_cap_7 bap vss 2f $ estimated m3 bottom plate
cb_cap_8 bap vss 2f $ estimated m3 bottom plate
cb_cap_9 bap vss 2f $ estimated m3 bottom plate
cb_cap_10 bap vss 2f $ estimated m3 bottom plate
cb_cap_11 bap vss 2f $ estimated m3 bottom plate
cb_cap_12 bap vss 2f $ estimated m3 bottom plate
cb_cap_13 bap vss 2f $ estimated m3 bottom plate
cb_cap_14 bap vss 2f $ estimated m3 bottom plate
cb_cap_15 bap vss 2f $ estimated m3 bottom plate
cb_cap_16 bap vss 2f $ estimated m3 bottom plate
cb_cap_17 bap vss 2f $ estimated m3 bottom plate
cb_cap_18 bap vss 2f $ estimated m3 bottom plate
cb_cap_19 bap vss 2f $ estimated m3 bottom plate
cb_cap_20 bap vss 2f $ estimated m3 bottom plate
cb_cap_21 bap vss 2f $ estimated m3 bottom plate
cb_cap_22 bap vss 2f $ estimated m3 bottom plate
cb_cap_23 bap vss 2f $ estimated m3 bottom plate
cb_cap_24 bap vss 2f $ estimated m3 bottom plate
cb_cap_25 bap vss 2f $ estimated m3 bottom plate
cb_cap_26 bap vss 2f $ estimated m3 bottom plate
cb_cap_27 bap vss 2f $ estimated m3 bottom plate
cb_cap_28 bap vss 2f $ estimated m3 bottom plate
cb_cap_29 bap vss 2f $ estimated m3 bottom plate
cb_cap_30 bap vss 2f $ estimated m3 bottom plate
cb_cap_31 bap vss 2f $ estimated m3 bottom plate
cb_cap_32 bap vss 2f $ estimated m3 bottom plate
cb_cap_33 bap vss 2f $ estimated m3 bottom plate
cb_cap_34 bap vss 2f $ estimated m3 bottom plate
cb_cap_35 bap vss 2f $ estimated m3 bottom plate
cb_cap_36 bap vss 2f $ estimated m3 bottom plate
cb_cap_37 bap vss 2f $ estimated m3 bottom plate
xcbp_1 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbp_2 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbp_3 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbp_4 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbp_5 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbp_6 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbp_7 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbp_8 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbp_9 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbp_10 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U, two over the plan: with 37 U arms CT = 16.1 U, +0.43 % on the ring
xcbp_11 mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U, two over the plan: with 37 U arms CT = 16.1 U, +0.43 % on the ring
cb_cbp_1 vcm vss 2f $ estimated m3 bottom plate
cb_cbp_2 vcm vss 2f $ estimated m3 bottom plate
cb_cbp_3 vcm vss 2f $ estimated m3 bottom plate
cb_cbp_4 vcm vss 2f $ estimated m3 bottom plate
cb_cbp_5 vcm vss 2f $ estimated m3 bottom plate
cb_cbp_6 vcm vss 2f $ estimated m3 bottom plate
cb_cbp_7 vcm vss 2f $ estimated m3 bottom plate
cb_cbp_8 vcm vss 2f $ estimated m3 bottom plate
cb_cbp_9 vcm vss 2f $ estimated m3 bottom plate
cb_cbp_10 vcm vss 2f $ estimated m3 bottom plate
cb_cbp_11 vcm vss 2f $ estimated m3 bottom plate
xccp_1 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_2 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_3 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_4 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_5 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_6 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_7 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_8 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_9 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_10 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_11 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_12 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_13 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_14 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_15 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_16 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_17 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_18 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_19 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_20 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_21 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_22 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_23 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_24 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_25 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_26 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_27 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_28 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_29 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_30 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_31 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_32 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_33 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_34 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_35 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_36 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccp_37 mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U, matches Ca
cb_ccp_1 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_2 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_3 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_4 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_5 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_6 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_7 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_8 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_9 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_10 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_11 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_12 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_13 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_14 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_15 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_16 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_17 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_18 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_19 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_20 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_21 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_22 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_23 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_24 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_25 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_26 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_27 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_28 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_29 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_30 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_31 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_32 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_33 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_34 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_35 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_36 bcp vss 2f $ estimated m3 bottom plate
cb_ccp_37 bcp vss 2f $ estimated m3 bottom plate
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
xcan_1 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_2 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_3 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_4 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_5 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_6 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_7 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_8 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_9 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_10 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_11 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_12 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_13 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_14 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_15 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_16 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_17 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_18 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_19 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_20 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_21 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_22 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_23 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_24 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_25 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_26 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_27 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_28 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_29 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_30 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_31 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_32 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_33 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_34 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_35 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_36 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U
xcan_37 mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Ca, 37 U, one over the plan: the ring read -0.37 % at tt with 36, 9, 36
cb_can_1 ban vss 2f $ estimated m3 bottom plate
cb_can_2 ban vss 2f $ estimated m3 bottom plate
cb_can_3 ban vss 2f $ estimated m3 bottom plate
cb_can_4 ban vss 2f $ estimated m3 bottom plate
cb_can_5 ban vss 2f $ estimated m3 bottom plate
cb_can_6 ban vss 2f $ estimated m3 bottom plate
cb_can_7 ban vss 2f $ estimated m3 bottom plate
cb_can_8 ban vss 2f $ estimated m3 bottom plate
cb_can_9 ban vss 2f $ estimated m3 bottom plate
cb_can_10 ban vss 2f $ estimated m3 bottom plate
cb_can_11 ban vss 2f $ estimated m3 bottom plate
cb_can_12 ban vss 2f $ estimated m3 bottom plate
cb_can_13 ban vss 2f $ estimated m3 bottom plate
cb_can_14 ban vss 2f $ estimated m3 bottom plate
cb_can_15 ban vss 2f $ estimated m3 bottom plate
cb_can_16 ban vss 2f $ estimated m3 bottom plate
cb_can_17 ban vss 2f $ estimated m3 bottom plate
cb_can_18 ban vss 2f $ estimated m3 bottom plate
cb_can_19 ban vss 2f $ estimated m3 bottom plate
cb_can_20 ban vss 2f $ estimated m3 bottom plate
cb_can_21 ban vss 2f $ estimated m3 bottom plate
cb_can_22 ban vss 2f $ estimated m3 bottom plate
cb_can_23 ban vss 2f $ estimated m3 bottom plate
cb_can_24 ban vss 2f $ estimated m3 bottom plate
cb_can_25 ban vss 2f $ estimated m3 bottom plate
cb_can_26 ban vss 2f $ estimated m3 bottom plate
cb_can_27 ban vss 2f $ estimated m3 bottom plate
cb_can_28 ban vss 2f $ estimated m3 bottom plate
cb_can_29 ban vss 2f $ estimated m3 bottom plate
cb_can_30 ban vss 2f $ estimated m3 bottom plate
cb_can_31 ban vss 2f $ estimated m3 bottom plate
cb_can_32 ban vss 2f $ estimated m3 bottom plate
cb_can_33 ban vss 2f $ estimated m3 bottom plate
cb_can_34 ban vss 2f $ estimated m3 bottom plate
cb_can_35 ban vss 2f $ estimated m3 bottom plate
cb_can_36 ban vss 2f $ estimated m3 bottom plate
cb_can_37 ban vss 2f $ estimated m3 bottom plate
xcbn_1 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbn_2 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbn_3 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbn_4 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbn_5 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbn_6 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbn_7 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbn_8 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbn_9 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U
xcbn_10 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U, two over the plan: with 37 U arms CT = 16.1 U, +0.43 % on the ring
xcbn_11 mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cb, 11 U, two over the plan: with 37 U arms CT = 16.1 U, +0.43 % on the ring
cb_cbn_1 vcm vss 2f $ estimated m3 bottom plate
cb_cbn_2 vcm vss 2f $ estimated m3 bottom plate
cb_cbn_3 vcm vss 2f $ estimated m3 bottom plate
cb_cbn_4 vcm vss 2f $ estimated m3 bottom plate
cb_cbn_5 vcm vss 2f $ estimated m3 bottom plate
cb_cbn_6 vcm vss 2f $ estimated m3 bottom plate
cb_cbn_7 vcm vss 2f $ estimated m3 bottom plate
cb_cbn_8 vcm vss 2f $ estimated m3 bottom plate
cb_cbn_9 vcm vss 2f $ estimated m3 bottom plate
cb_cbn_10 vcm vss 2f $ estimated m3 bottom plate
cb_cbn_11 vcm vss 2f $ estimated m3 bottom plate
xccn_1 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_2 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_3 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_4 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_5 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_6 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_7 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_8 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_9 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_10 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_11 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_12 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_13 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_14 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_15 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_16 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_17 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_18 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_19 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_20 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_21 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_22 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_23 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_24 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_25 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_26 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_27 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_28 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_29 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_30 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_31 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_32 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_33 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_34 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_35 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_36 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U
xccn_37 mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Cc, 37 U, matches Ca
cb_ccn_1 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_2 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_3 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_4 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_5 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_6 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_7 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_8 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_9 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_10 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_11 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_12 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_13 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_14 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_15 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_16 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_17 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_18 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_19 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_20 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_21 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_22 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_23 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_24 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_25 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_26 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_27 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_28 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_29 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_30 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_31 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_32 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_33 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_34 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_35 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_36 bcn vss 2f $ estimated m3 bottom plate
cb_ccn_37 bcn vss 2f $ estimated m3 bottom plate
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

* wires
cw_vg1p vg1p vss 5f $ estimated wire
cw_vg1n vg1n vss 5f $ estimated wire
cw_o1p o1p vss 10f $ estimated wire
cw_o1n o1n vss 10f $ estimated wire
cw_vg2p vg2p vss 3f $ estimated wire
cw_vg2n vg2n vss 3f $ estimated wire
cw_o2p o2p vss 10f $ estimated wire
cw_o2n o2n vss 10f $ estimated wire
cw_t2p t2p vss 5f $ estimated wire
cw_t2n t2n vss 5f $ estimated wire
cw_b2p b2p vss 5f $ estimated wire
cw_b2n b2n vss 5f $ estimated wire
cw_bap bap vss 5f $ estimated wire
cw_ban ban vss 5f $ estimated wire
cw_bcp bcp vss 5f $ estimated wire
cw_bcn bcn vss 5f $ estimated wire
cw_d1p d1p vss 5f $ estimated wire
cw_d1n d1n vss 5f $ estimated wire
cw_z2p z2p vss 3f $ estimated wire
cw_z2n z2n vss 3f $ estimated wire
cw_int_rst int_rst vss 5f $ estimated wire
cw_int_rstb int_rstb vss 5f $ estimated wire
cw_vbn vbn vss 10f $ estimated wire
cw_vbp vbp vss 10f $ estimated wire
cw_vbcn vbcn vss 10f $ estimated wire
cw_vbcp vbcp vss 10f $ estimated wire
cw_ph1 ph1 vss 20f $ estimated wire
cw_ph1b ph1b vss 20f $ estimated wire
cw_ph1e ph1e vss 20f $ estimated wire
cw_ph1eb ph1eb vss 20f $ estimated wire
cw_ph2 ph2 vss 20f $ estimated wire
cw_ph2b ph2b vss 20f $ estimated wire
cw_ph2e ph2e vss 20f $ estimated wire
cw_ph2eb ph2eb vss 20f $ estimated wire

* Cp at M, about 22 fF with the reset switch, trimmed out of Cb once drawn
cw_mp mp vss 5f $ estimated wire
cw_mn mn vss 5f $ estimated wire

.ends resonator
