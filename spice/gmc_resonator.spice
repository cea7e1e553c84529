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

* C1, 1 x 2 um a side, the smallest that keeps a top-plate via; the extracted wiring of about
* 240 fF a side stands in for the rest of node 1
xc1p1 out_p vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xc1n1 out_n vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* C2, 2 x 7.05 um a side, sized with the extracted wiring and the next section's coupler for f0
* above 230 MHz at vtune 1.8 V and ss_hot; node 2 keeps the larger MIM to lower its swing and
* raise the gain by sqrt(C2 / C1)
xc2p1 node2_p vss sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xc2p2 node2_p vss sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xc2n1 node2_n vss sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xc2n2 node2_n vss sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05

.ends gmc_resonator
