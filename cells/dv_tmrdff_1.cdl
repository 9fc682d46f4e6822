* dv_tmrdff_1: triplicated D flip-flop with majority vote
* Three flip-flops on the rising CLK edge with an asynchronous active-low
* reset (Q = 0), each with its own clock and reset buffers, and a mirror
* majority gate with an inverter from their outputs s2_1, s2_2, s2_3 to Q.
* Each latch is a NOR gate with the local reset r_k and two clocked inverters.
* Series stacks are listed in the order they are drawn, the first device at
* the output.

.SUBCKT dv_tmrdff_1 D CLK RESET_B Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O VDD:B VSS:B
* copy 1: slave NOR, s2 = !(s1 | r)
MN1_0 s2_1 r_1 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN1_1 s2_1 s1_1 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP1_1 s2_1 s1_1 ps_1 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP1_0 ps_1 r_1 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 1: slave keeper, s1 = !s2 while CLK is low
MN1_3 s1_1 ckn_1 sfn_1 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN1_2 sfn_1 s2_1 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP1_3 s1_1 ckp_1 sfp_1 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP1_2 sfp_1 s2_1 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 1: slave input, s1 = !m2 while CLK is high
MN1_4 s1_1 ckp_1 sdn_1 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN1_5 sdn_1 m2_1 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP1_4 s1_1 ckn_1 sdp_1 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP1_5 sdp_1 m2_1 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 1: master keeper, m1 = !m2 while CLK is high
MN1_7 m1_1 ckp_1 mfn_1 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN1_6 mfn_1 m2_1 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP1_7 m1_1 ckn_1 mfp_1 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP1_6 mfp_1 m2_1 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 1: master input, m1 = !D while CLK is low
MN1_8 m1_1 ckn_1 mdn_1 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN1_9 mdn_1 D VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP1_8 m1_1 ckp_1 mdp_1 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP1_9 mdp_1 D VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 1: master NOR, m2 = !(m1 | r)
MN1_10 m2_1 r_1 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN1_11 m2_1 m1_1 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP1_11 m2_1 m1_1 pm_1 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP1_10 pm_1 r_1 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 1: clock buffers ckn = !CLK, ckp = CLK, and reset buffer r = !RESET_B
MN1_12 ckn_1 CLK VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP1_12 ckn_1 CLK VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MN1_13 ckp_1 ckn_1 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP1_13 ckp_1 ckn_1 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MN1_14 r_1 RESET_B VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP1_14 r_1 RESET_B VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 2: slave NOR, s2 = !(s1 | r)
MN2_0 s2_2 r_2 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN2_1 s2_2 s1_2 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP2_1 s2_2 s1_2 ps_2 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP2_0 ps_2 r_2 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 2: slave keeper, s1 = !s2 while CLK is low
MN2_3 s1_2 ckn_2 sfn_2 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN2_2 sfn_2 s2_2 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP2_3 s1_2 ckp_2 sfp_2 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP2_2 sfp_2 s2_2 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 2: slave input, s1 = !m2 while CLK is high
MN2_4 s1_2 ckp_2 sdn_2 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN2_5 sdn_2 m2_2 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP2_4 s1_2 ckn_2 sdp_2 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP2_5 sdp_2 m2_2 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 2: master keeper, m1 = !m2 while CLK is high
MN2_7 m1_2 ckp_2 mfn_2 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN2_6 mfn_2 m2_2 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP2_7 m1_2 ckn_2 mfp_2 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP2_6 mfp_2 m2_2 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 2: master input, m1 = !D while CLK is low
MN2_8 m1_2 ckn_2 mdn_2 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN2_9 mdn_2 D VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP2_8 m1_2 ckp_2 mdp_2 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP2_9 mdp_2 D VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 2: master NOR, m2 = !(m1 | r)
MN2_10 m2_2 r_2 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN2_11 m2_2 m1_2 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP2_11 m2_2 m1_2 pm_2 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP2_10 pm_2 r_2 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 2: clock buffers ckn = !CLK, ckp = CLK, and reset buffer r = !RESET_B
MN2_12 ckn_2 CLK VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP2_12 ckn_2 CLK VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MN2_13 ckp_2 ckn_2 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP2_13 ckp_2 ckn_2 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MN2_14 r_2 RESET_B VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP2_14 r_2 RESET_B VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 3: slave NOR, s2 = !(s1 | r)
MN3_0 s2_3 r_3 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN3_1 s2_3 s1_3 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP3_1 s2_3 s1_3 ps_3 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP3_0 ps_3 r_3 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 3: slave keeper, s1 = !s2 while CLK is low
MN3_3 s1_3 ckn_3 sfn_3 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN3_2 sfn_3 s2_3 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP3_3 s1_3 ckp_3 sfp_3 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP3_2 sfp_3 s2_3 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 3: slave input, s1 = !m2 while CLK is high
MN3_4 s1_3 ckp_3 sdn_3 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN3_5 sdn_3 m2_3 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP3_4 s1_3 ckn_3 sdp_3 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP3_5 sdp_3 m2_3 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 3: master keeper, m1 = !m2 while CLK is high
MN3_7 m1_3 ckp_3 mfn_3 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN3_6 mfn_3 m2_3 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP3_7 m1_3 ckn_3 mfp_3 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP3_6 mfp_3 m2_3 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 3: master input, m1 = !D while CLK is low
MN3_8 m1_3 ckn_3 mdn_3 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN3_9 mdn_3 D VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP3_8 m1_3 ckp_3 mdp_3 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP3_9 mdp_3 D VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 3: master NOR, m2 = !(m1 | r)
MN3_10 m2_3 r_3 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN3_11 m2_3 m1_3 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP3_11 m2_3 m1_3 pm_3 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP3_10 pm_3 r_3 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* copy 3: clock buffers ckn = !CLK, ckp = CLK, and reset buffer r = !RESET_B
MN3_12 ckn_3 CLK VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP3_12 ckn_3 CLK VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MN3_13 ckp_3 ckn_3 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP3_13 ckp_3 ckn_3 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MN3_14 r_3 RESET_B VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP3_14 r_3 RESET_B VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* voter: mirror gate to qn = !MAJ(s2_1, s2_2, s2_3), then an inverter
MNV0 qn s2_1 vn1 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MNV1 vn1 s2_2 VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MNV2 qn s2_3 vn2 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MNV3 vn2 s2_1 VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MNV4 vn2 s2_2 VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MPV0 qn s2_1 vp1 VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MPV1 vp1 s2_2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MPV2 qn s2_3 vp2 VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MPV3 vp2 s2_1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MPV4 vp2 s2_2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MNV5 Q qn VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MPV5 Q qn VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
.ENDS
