* Gm-C resonator core

.subckt gmc_resonator in_p in_n out_p out_n rail_tune rail_aux vss

* OTA_a, node 1 to node 2, 8 units
xota_a1 out_p out_n node2_p node2_n rail_tune rail_aux vss nauta_ota
xota_a2 out_p out_n node2_p node2_n rail_tune rail_aux vss nauta_ota
xota_a3 out_p out_n node2_p node2_n rail_tune rail_aux vss nauta_ota
xota_a4 out_p out_n node2_p node2_n rail_tune rail_aux vss nauta_ota
xota_a5 out_p out_n node2_p node2_n rail_tune rail_aux vss nauta_ota
xota_a6 out_p out_n node2_p node2_n rail_tune rail_aux vss nauta_ota
xota_a7 out_p out_n node2_p node2_n rail_tune rail_aux vss nauta_ota
xota_a8 out_p out_n node2_p node2_n rail_tune rail_aux vss nauta_ota

* OTA_b, node 2 back to node 1, inputs crossed, 8 units
xota_b1 node2_n node2_p out_p out_n rail_tune rail_aux vss nauta_ota
xota_b2 node2_n node2_p out_p out_n rail_tune rail_aux vss nauta_ota
xota_b3 node2_n node2_p out_p out_n rail_tune rail_aux vss nauta_ota
xota_b4 node2_n node2_p out_p out_n rail_tune rail_aux vss nauta_ota
xota_b5 node2_n node2_p out_p out_n rail_tune rail_aux vss nauta_ota
xota_b6 node2_n node2_p out_p out_n rail_tune rail_aux vss nauta_ota
xota_b7 node2_n node2_p out_p out_n rail_tune rail_aux vss nauta_ota
xota_b8 node2_n node2_p out_p out_n rail_tune rail_aux vss nauta_ota

* gm1, input to node 1, 4 units and one element scaled to 0.45
xgm1_1 in_p in_n out_p out_n rail_tune rail_aux vss nauta_ota
xgm1_2 in_p in_n out_p out_n rail_tune rail_aux vss nauta_ota
xgm1_3 in_p in_n out_p out_n rail_tune rail_aux vss nauta_ota
xgm1_4 in_p in_n out_p out_n rail_tune rail_aux vss nauta_ota
xgm1_5 in_p in_n out_p out_n rail_tune rail_aux vss nauta_ota_scaled

* gm2, self-loaded damping, 1 unit
xgm2 out_p out_n out_p out_n rail_tune rail_aux vss nauta_ota

* C1, one 2 x 2 um a side, the smallest that keeps a top-plate via, because the wiring below
* already loads node 1
xc1p1 out_p vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xc1n1 out_n vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* C2, two 7.05 x 7.05 um a side, sized with the wiring and the next section's coupler for f0
* above 230 MHz at vtune 1.8 V and ss_hot; node 2 keeps the larger MIM to lower its swing and
* raise the gain by sqrt(C2 / C1)
xc2p1 node2_p vss sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xc2p2 node2_p vss sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xc2n1 node2_n vss sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xc2n2 node2_n vss sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05

* Estimated wire loads, from Magic's extraction of layout/gmc_resonator.tcl at nominal wiring
* capacitance, p and n averaged, couplings under 1 fF left out. The layout holds them as wiring,
* not as devices, so make writes the LVS netlist without the Cwire lines. Renew them when the
* layout changes.

* node 1 wiring
Cwire_n1p_vss out_p vss 79.6f
Cwire_n1n_vss out_n vss 79.6f
Cwire_n1p_tune out_p rail_tune 46.8f
Cwire_n1n_tune out_n rail_tune 46.8f
Cwire_n1p_aux out_p rail_aux 20.5f
Cwire_n1n_aux out_n rail_aux 20.5f
Cwire_n1_pn out_p out_n 25.8f

* node 2 wiring
Cwire_n2p_vss node2_p vss 69.5f
Cwire_n2n_vss node2_n vss 69.5f
Cwire_n2p_tune node2_p rail_tune 30.0f
Cwire_n2n_tune node2_n rail_tune 30.0f
Cwire_n2p_aux node2_p rail_aux 12.1f
Cwire_n2n_aux node2_n rail_aux 12.1f
Cwire_n2_pn node2_p node2_n 16.3f

* node 1 to node 2, same side and crossed
Cwire_n1p_n2p out_p node2_p 25.6f
Cwire_n1n_n2n out_n node2_n 25.6f
Cwire_n1p_n2n out_p node2_n 11.4f
Cwire_n1n_n2p out_n node2_p 11.4f

* gm1 inputs, to their own side of node 1, across, and to the rails
Cwire_inp_n1p in_p out_p 8.6f
Cwire_inn_n1n in_n out_n 8.6f
Cwire_inp_n1n in_p out_n 1.4f
Cwire_inn_n1p in_n out_p 1.4f
Cwire_inp_vss in_p vss 7.0f
Cwire_inn_vss in_n vss 7.0f
Cwire_inp_tune in_p rail_tune 4.3f
Cwire_inn_tune in_n rail_tune 4.3f
Cwire_in_pn in_p in_n 4.1f

* rail straps
Cwire_tune_vss rail_tune vss 403f
Cwire_aux_vss rail_aux vss 222f
Cwire_aux_tune rail_aux rail_tune 148f

.ends gmc_resonator
