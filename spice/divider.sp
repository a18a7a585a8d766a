.subckt divider v_hi v_lo v_int v_thl vdd vss

* 151 equal rppd units of 1u x 6u, about 1.63 kohm each, 246 kohm in all
* taps counted from vss: v_thl 61, v_lo 73, v_hi 78, v_int 91
* so v_hi - v_lo = 5/151 vdd and (v_int - v_thl)/(v_hi - v_lo) = 30/5
* the comparator's input pair draws its channel charge from both inputs as it is clocked, and plate b
* (C_rep in series with v_int) moves about 6 mV more than v_thl before the decision. the drawn core's
* wiring adds about 60 and 90 fF from the plates to ground and 60 fF between them, so the replica
* integrates less than its schematic, and with 31/5 the calibrated cutoff of the extracted core sat 2.5 to 4.6 % high at every
* corner. 30/5 centres it. at ss hot the replica still reads about 2.6 % low against the shaper and
* the code ends near the top
* the bulk of every unit is on vss

* vss to v_thl, 61 units
xr1 vss n1 vss rppd w=1u l=6u b=0
xr2 n1 n2 vss rppd w=1u l=6u b=0
xr3 n2 n3 vss rppd w=1u l=6u b=0
xr4 n3 n4 vss rppd w=1u l=6u b=0
xr5 n4 n5 vss rppd w=1u l=6u b=0
xr6 n5 n6 vss rppd w=1u l=6u b=0
xr7 n6 n7 vss rppd w=1u l=6u b=0
xr8 n7 n8 vss rppd w=1u l=6u b=0
xr9 n8 n9 vss rppd w=1u l=6u b=0
xr10 n9 n10 vss rppd w=1u l=6u b=0
xr11 n10 n11 vss rppd w=1u l=6u b=0
xr12 n11 n12 vss rppd w=1u l=6u b=0
xr13 n12 n13 vss rppd w=1u l=6u b=0
xr14 n13 n14 vss rppd w=1u l=6u b=0
xr15 n14 n15 vss rppd w=1u l=6u b=0
xr16 n15 n16 vss rppd w=1u l=6u b=0
xr17 n16 n17 vss rppd w=1u l=6u b=0
xr18 n17 n18 vss rppd w=1u l=6u b=0
xr19 n18 n19 vss rppd w=1u l=6u b=0
xr20 n19 n20 vss rppd w=1u l=6u b=0
xr21 n20 n21 vss rppd w=1u l=6u b=0
xr22 n21 n22 vss rppd w=1u l=6u b=0
xr23 n22 n23 vss rppd w=1u l=6u b=0
xr24 n23 n24 vss rppd w=1u l=6u b=0
xr25 n24 n25 vss rppd w=1u l=6u b=0
xr26 n25 n26 vss rppd w=1u l=6u b=0
xr27 n26 n27 vss rppd w=1u l=6u b=0
xr28 n27 n28 vss rppd w=1u l=6u b=0
xr29 n28 n29 vss rppd w=1u l=6u b=0
xr30 n29 n30 vss rppd w=1u l=6u b=0
xr31 n30 n31 vss rppd w=1u l=6u b=0
xr32 n31 n32 vss rppd w=1u l=6u b=0
xr33 n32 n33 vss rppd w=1u l=6u b=0
xr34 n33 n34 vss rppd w=1u l=6u b=0
xr35 n34 n35 vss rppd w=1u l=6u b=0
xr36 n35 n36 vss rppd w=1u l=6u b=0
xr37 n36 n37 vss rppd w=1u l=6u b=0
xr38 n37 n38 vss rppd w=1u l=6u b=0
xr39 n38 n39 vss rppd w=1u l=6u b=0
xr40 n39 n40 vss rppd w=1u l=6u b=0
xr41 n40 n41 vss rppd w=1u l=6u b=0
xr42 n41 n42 vss rppd w=1u l=6u b=0
xr43 n42 n43 vss rppd w=1u l=6u b=0
xr44 n43 n44 vss rppd w=1u l=6u b=0
xr45 n44 n45 vss rppd w=1u l=6u b=0
xr46 n45 n46 vss rppd w=1u l=6u b=0
xr47 n46 n47 vss rppd w=1u l=6u b=0
xr48 n47 n48 vss rppd w=1u l=6u b=0
xr49 n48 n49 vss rppd w=1u l=6u b=0
xr50 n49 n50 vss rppd w=1u l=6u b=0
xr51 n50 n51 vss rppd w=1u l=6u b=0
xr52 n51 n52 vss rppd w=1u l=6u b=0
xr53 n52 n53 vss rppd w=1u l=6u b=0
xr54 n53 n54 vss rppd w=1u l=6u b=0
xr55 n54 n55 vss rppd w=1u l=6u b=0
xr56 n55 n56 vss rppd w=1u l=6u b=0
xr57 n56 n57 vss rppd w=1u l=6u b=0
xr58 n57 n58 vss rppd w=1u l=6u b=0
xr59 n58 n59 vss rppd w=1u l=6u b=0
xr60 n59 n60 vss rppd w=1u l=6u b=0

* v_thl to v_lo, 12 units
xr61 n60 v_thl vss rppd w=1u l=6u b=0
xr62 v_thl n62 vss rppd w=1u l=6u b=0
xr63 n62 n63 vss rppd w=1u l=6u b=0
xr64 n63 n64 vss rppd w=1u l=6u b=0
xr65 n64 n65 vss rppd w=1u l=6u b=0
xr66 n65 n66 vss rppd w=1u l=6u b=0
xr67 n66 n67 vss rppd w=1u l=6u b=0
xr68 n67 n68 vss rppd w=1u l=6u b=0
xr69 n68 n69 vss rppd w=1u l=6u b=0
xr70 n69 n70 vss rppd w=1u l=6u b=0
xr71 n70 n71 vss rppd w=1u l=6u b=0
xr72 n71 n72 vss rppd w=1u l=6u b=0
xr73 n72 v_lo vss rppd w=1u l=6u b=0

* v_lo to v_hi, 5 units
xr74 v_lo n74 vss rppd w=1u l=6u b=0
xr75 n74 n75 vss rppd w=1u l=6u b=0
xr76 n75 n76 vss rppd w=1u l=6u b=0
xr77 n76 n77 vss rppd w=1u l=6u b=0
xr78 n77 v_hi vss rppd w=1u l=6u b=0

* v_hi to v_int, 13 units
xr79 v_hi n79 vss rppd w=1u l=6u b=0
xr80 n79 n80 vss rppd w=1u l=6u b=0
xr81 n80 n81 vss rppd w=1u l=6u b=0
xr82 n81 n82 vss rppd w=1u l=6u b=0
xr83 n82 n83 vss rppd w=1u l=6u b=0
xr84 n83 n84 vss rppd w=1u l=6u b=0
xr85 n84 n85 vss rppd w=1u l=6u b=0
xr86 n85 n86 vss rppd w=1u l=6u b=0
xr87 n86 n87 vss rppd w=1u l=6u b=0
xr88 n87 n88 vss rppd w=1u l=6u b=0
xr89 n88 n89 vss rppd w=1u l=6u b=0
xr90 n89 n90 vss rppd w=1u l=6u b=0
xr91 n90 v_int vss rppd w=1u l=6u b=0

* v_int to vdd, 60 units
xr92 v_int n92 vss rppd w=1u l=6u b=0
xr93 n92 n93 vss rppd w=1u l=6u b=0
xr94 n93 n94 vss rppd w=1u l=6u b=0
xr95 n94 n95 vss rppd w=1u l=6u b=0
xr96 n95 n96 vss rppd w=1u l=6u b=0
xr97 n96 n97 vss rppd w=1u l=6u b=0
xr98 n97 n98 vss rppd w=1u l=6u b=0
xr99 n98 n99 vss rppd w=1u l=6u b=0
xr100 n99 n100 vss rppd w=1u l=6u b=0
xr101 n100 n101 vss rppd w=1u l=6u b=0
xr102 n101 n102 vss rppd w=1u l=6u b=0
xr103 n102 n103 vss rppd w=1u l=6u b=0
xr104 n103 n104 vss rppd w=1u l=6u b=0
xr105 n104 n105 vss rppd w=1u l=6u b=0
xr106 n105 n106 vss rppd w=1u l=6u b=0
xr107 n106 n107 vss rppd w=1u l=6u b=0
xr108 n107 n108 vss rppd w=1u l=6u b=0
xr109 n108 n109 vss rppd w=1u l=6u b=0
xr110 n109 n110 vss rppd w=1u l=6u b=0
xr111 n110 n111 vss rppd w=1u l=6u b=0
xr112 n111 n112 vss rppd w=1u l=6u b=0
xr113 n112 n113 vss rppd w=1u l=6u b=0
xr114 n113 n114 vss rppd w=1u l=6u b=0
xr115 n114 n115 vss rppd w=1u l=6u b=0
xr116 n115 n116 vss rppd w=1u l=6u b=0
xr117 n116 n117 vss rppd w=1u l=6u b=0
xr118 n117 n118 vss rppd w=1u l=6u b=0
xr119 n118 n119 vss rppd w=1u l=6u b=0
xr120 n119 n120 vss rppd w=1u l=6u b=0
xr121 n120 n121 vss rppd w=1u l=6u b=0
xr122 n121 n122 vss rppd w=1u l=6u b=0
xr123 n122 n123 vss rppd w=1u l=6u b=0
xr124 n123 n124 vss rppd w=1u l=6u b=0
xr125 n124 n125 vss rppd w=1u l=6u b=0
xr126 n125 n126 vss rppd w=1u l=6u b=0
xr127 n126 n127 vss rppd w=1u l=6u b=0
xr128 n127 n128 vss rppd w=1u l=6u b=0
xr129 n128 n129 vss rppd w=1u l=6u b=0
xr130 n129 n130 vss rppd w=1u l=6u b=0
xr131 n130 n131 vss rppd w=1u l=6u b=0
xr132 n131 n132 vss rppd w=1u l=6u b=0
xr133 n132 n133 vss rppd w=1u l=6u b=0
xr134 n133 n134 vss rppd w=1u l=6u b=0
xr135 n134 n135 vss rppd w=1u l=6u b=0
xr136 n135 n136 vss rppd w=1u l=6u b=0
xr137 n136 n137 vss rppd w=1u l=6u b=0
xr138 n137 n138 vss rppd w=1u l=6u b=0
xr139 n138 n139 vss rppd w=1u l=6u b=0
xr140 n139 n140 vss rppd w=1u l=6u b=0
xr141 n140 n141 vss rppd w=1u l=6u b=0
xr142 n141 n142 vss rppd w=1u l=6u b=0
xr143 n142 n143 vss rppd w=1u l=6u b=0
xr144 n143 n144 vss rppd w=1u l=6u b=0
xr145 n144 n145 vss rppd w=1u l=6u b=0
xr146 n145 n146 vss rppd w=1u l=6u b=0
xr147 n146 n147 vss rppd w=1u l=6u b=0
xr148 n147 n148 vss rppd w=1u l=6u b=0
xr149 n148 n149 vss rppd w=1u l=6u b=0
xr150 n149 n150 vss rppd w=1u l=6u b=0
xr151 n150 vdd vss rppd w=1u l=6u b=0

* tap decoupling, 10 pF each, split between vdd and vss in the tap's own ratio
* so the capacitive divider matches the string and the taps follow a supply ramp without lag.
* to vss alone the string needs 11 us at wcs to settle to 0.1 %, and the taps would then filter
* supply ripple rather than track it, which only matters during calibration
xcv_hi v_hi vdd cap_cmim w=58.69u l=58.69u
xcs_hi v_hi vss cap_cmim w=56.77u l=56.77u
xcv_lo v_lo vdd cap_cmim w=56.77u l=56.77u
xcs_lo v_lo vss cap_cmim w=58.69u l=58.69u
xcv_int v_int vdd cap_cmim w=63.39u l=63.39u
xcs_int v_int vss cap_cmim w=51.48u l=51.48u
xcv_thl v_thl vdd cap_cmim w=51.9u l=51.9u
xcs_thl v_thl vss cap_cmim w=63.03u l=63.03u
.ends
