* Next-section load

.subckt section_load in_p in_n rail_tune rail_aux vss

* input coupler of the next section
xcoupler in_p in_n gate_p gate_n rail_tune vss input_coupler

* its gm1, 4 units and the scaled element, outputs joined per side
xgm1_1 gate_p gate_n node_p node_n rail_tune rail_aux vss nauta_ota
xgm1_2 gate_p gate_n node_p node_n rail_tune rail_aux vss nauta_ota
xgm1_3 gate_p gate_n node_p node_n rail_tune rail_aux vss nauta_ota
xgm1_4 gate_p gate_n node_p node_n rail_tune rail_aux vss nauta_ota
xgm1_5 gate_p gate_n node_p node_n rail_tune rail_aux vss nauta_ota_scaled

* node capacitance, 2 x 17 um a side, 1.18 pF, brings the node near the 1.45 pF of a real node 1
xcnodep1 node_p vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17
xcnodep2 node_p vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17
xcnoden1 node_n vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17
xcnoden2 node_n vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17

.ends section_load
