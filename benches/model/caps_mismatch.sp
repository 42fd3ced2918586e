Horvan model parameters: spread of the 2.6 um unit over 200 units of one fixed-seed mismatch run

.include header.spice

* every unit on its own 1 V AC source
v0 n0 0 dc 0.6 ac 1
x0 n0 0 cap_cmim w=2.6u l=2.6u
v1 n1 0 dc 0.6 ac 1
x1 n1 0 cap_cmim w=2.6u l=2.6u
v2 n2 0 dc 0.6 ac 1
x2 n2 0 cap_cmim w=2.6u l=2.6u
v3 n3 0 dc 0.6 ac 1
x3 n3 0 cap_cmim w=2.6u l=2.6u
v4 n4 0 dc 0.6 ac 1
x4 n4 0 cap_cmim w=2.6u l=2.6u
v5 n5 0 dc 0.6 ac 1
x5 n5 0 cap_cmim w=2.6u l=2.6u
v6 n6 0 dc 0.6 ac 1
x6 n6 0 cap_cmim w=2.6u l=2.6u
v7 n7 0 dc 0.6 ac 1
x7 n7 0 cap_cmim w=2.6u l=2.6u
v8 n8 0 dc 0.6 ac 1
x8 n8 0 cap_cmim w=2.6u l=2.6u
v9 n9 0 dc 0.6 ac 1
x9 n9 0 cap_cmim w=2.6u l=2.6u
v10 n10 0 dc 0.6 ac 1
x10 n10 0 cap_cmim w=2.6u l=2.6u
v11 n11 0 dc 0.6 ac 1
x11 n11 0 cap_cmim w=2.6u l=2.6u
v12 n12 0 dc 0.6 ac 1
x12 n12 0 cap_cmim w=2.6u l=2.6u
v13 n13 0 dc 0.6 ac 1
x13 n13 0 cap_cmim w=2.6u l=2.6u
v14 n14 0 dc 0.6 ac 1
x14 n14 0 cap_cmim w=2.6u l=2.6u
v15 n15 0 dc 0.6 ac 1
x15 n15 0 cap_cmim w=2.6u l=2.6u
v16 n16 0 dc 0.6 ac 1
x16 n16 0 cap_cmim w=2.6u l=2.6u
v17 n17 0 dc 0.6 ac 1
x17 n17 0 cap_cmim w=2.6u l=2.6u
v18 n18 0 dc 0.6 ac 1
x18 n18 0 cap_cmim w=2.6u l=2.6u
v19 n19 0 dc 0.6 ac 1
x19 n19 0 cap_cmim w=2.6u l=2.6u
v20 n20 0 dc 0.6 ac 1
x20 n20 0 cap_cmim w=2.6u l=2.6u
v21 n21 0 dc 0.6 ac 1
x21 n21 0 cap_cmim w=2.6u l=2.6u
v22 n22 0 dc 0.6 ac 1
x22 n22 0 cap_cmim w=2.6u l=2.6u
v23 n23 0 dc 0.6 ac 1
x23 n23 0 cap_cmim w=2.6u l=2.6u
v24 n24 0 dc 0.6 ac 1
x24 n24 0 cap_cmim w=2.6u l=2.6u
v25 n25 0 dc 0.6 ac 1
x25 n25 0 cap_cmim w=2.6u l=2.6u
v26 n26 0 dc 0.6 ac 1
x26 n26 0 cap_cmim w=2.6u l=2.6u
v27 n27 0 dc 0.6 ac 1
x27 n27 0 cap_cmim w=2.6u l=2.6u
v28 n28 0 dc 0.6 ac 1
x28 n28 0 cap_cmim w=2.6u l=2.6u
v29 n29 0 dc 0.6 ac 1
x29 n29 0 cap_cmim w=2.6u l=2.6u
v30 n30 0 dc 0.6 ac 1
x30 n30 0 cap_cmim w=2.6u l=2.6u
v31 n31 0 dc 0.6 ac 1
x31 n31 0 cap_cmim w=2.6u l=2.6u
v32 n32 0 dc 0.6 ac 1
x32 n32 0 cap_cmim w=2.6u l=2.6u
v33 n33 0 dc 0.6 ac 1
x33 n33 0 cap_cmim w=2.6u l=2.6u
v34 n34 0 dc 0.6 ac 1
x34 n34 0 cap_cmim w=2.6u l=2.6u
v35 n35 0 dc 0.6 ac 1
x35 n35 0 cap_cmim w=2.6u l=2.6u
v36 n36 0 dc 0.6 ac 1
x36 n36 0 cap_cmim w=2.6u l=2.6u
v37 n37 0 dc 0.6 ac 1
x37 n37 0 cap_cmim w=2.6u l=2.6u
v38 n38 0 dc 0.6 ac 1
x38 n38 0 cap_cmim w=2.6u l=2.6u
v39 n39 0 dc 0.6 ac 1
x39 n39 0 cap_cmim w=2.6u l=2.6u
v40 n40 0 dc 0.6 ac 1
x40 n40 0 cap_cmim w=2.6u l=2.6u
v41 n41 0 dc 0.6 ac 1
x41 n41 0 cap_cmim w=2.6u l=2.6u
v42 n42 0 dc 0.6 ac 1
x42 n42 0 cap_cmim w=2.6u l=2.6u
v43 n43 0 dc 0.6 ac 1
x43 n43 0 cap_cmim w=2.6u l=2.6u
v44 n44 0 dc 0.6 ac 1
x44 n44 0 cap_cmim w=2.6u l=2.6u
v45 n45 0 dc 0.6 ac 1
x45 n45 0 cap_cmim w=2.6u l=2.6u
v46 n46 0 dc 0.6 ac 1
x46 n46 0 cap_cmim w=2.6u l=2.6u
v47 n47 0 dc 0.6 ac 1
x47 n47 0 cap_cmim w=2.6u l=2.6u
v48 n48 0 dc 0.6 ac 1
x48 n48 0 cap_cmim w=2.6u l=2.6u
v49 n49 0 dc 0.6 ac 1
x49 n49 0 cap_cmim w=2.6u l=2.6u
v50 n50 0 dc 0.6 ac 1
x50 n50 0 cap_cmim w=2.6u l=2.6u
v51 n51 0 dc 0.6 ac 1
x51 n51 0 cap_cmim w=2.6u l=2.6u
v52 n52 0 dc 0.6 ac 1
x52 n52 0 cap_cmim w=2.6u l=2.6u
v53 n53 0 dc 0.6 ac 1
x53 n53 0 cap_cmim w=2.6u l=2.6u
v54 n54 0 dc 0.6 ac 1
x54 n54 0 cap_cmim w=2.6u l=2.6u
v55 n55 0 dc 0.6 ac 1
x55 n55 0 cap_cmim w=2.6u l=2.6u
v56 n56 0 dc 0.6 ac 1
x56 n56 0 cap_cmim w=2.6u l=2.6u
v57 n57 0 dc 0.6 ac 1
x57 n57 0 cap_cmim w=2.6u l=2.6u
v58 n58 0 dc 0.6 ac 1
x58 n58 0 cap_cmim w=2.6u l=2.6u
v59 n59 0 dc 0.6 ac 1
x59 n59 0 cap_cmim w=2.6u l=2.6u
v60 n60 0 dc 0.6 ac 1
x60 n60 0 cap_cmim w=2.6u l=2.6u
v61 n61 0 dc 0.6 ac 1
x61 n61 0 cap_cmim w=2.6u l=2.6u
v62 n62 0 dc 0.6 ac 1
x62 n62 0 cap_cmim w=2.6u l=2.6u
v63 n63 0 dc 0.6 ac 1
x63 n63 0 cap_cmim w=2.6u l=2.6u
v64 n64 0 dc 0.6 ac 1
x64 n64 0 cap_cmim w=2.6u l=2.6u
v65 n65 0 dc 0.6 ac 1
x65 n65 0 cap_cmim w=2.6u l=2.6u
v66 n66 0 dc 0.6 ac 1
x66 n66 0 cap_cmim w=2.6u l=2.6u
v67 n67 0 dc 0.6 ac 1
x67 n67 0 cap_cmim w=2.6u l=2.6u
v68 n68 0 dc 0.6 ac 1
x68 n68 0 cap_cmim w=2.6u l=2.6u
v69 n69 0 dc 0.6 ac 1
x69 n69 0 cap_cmim w=2.6u l=2.6u
v70 n70 0 dc 0.6 ac 1
x70 n70 0 cap_cmim w=2.6u l=2.6u
v71 n71 0 dc 0.6 ac 1
x71 n71 0 cap_cmim w=2.6u l=2.6u
v72 n72 0 dc 0.6 ac 1
x72 n72 0 cap_cmim w=2.6u l=2.6u
v73 n73 0 dc 0.6 ac 1
x73 n73 0 cap_cmim w=2.6u l=2.6u
v74 n74 0 dc 0.6 ac 1
x74 n74 0 cap_cmim w=2.6u l=2.6u
v75 n75 0 dc 0.6 ac 1
x75 n75 0 cap_cmim w=2.6u l=2.6u
v76 n76 0 dc 0.6 ac 1
x76 n76 0 cap_cmim w=2.6u l=2.6u
v77 n77 0 dc 0.6 ac 1
x77 n77 0 cap_cmim w=2.6u l=2.6u
v78 n78 0 dc 0.6 ac 1
x78 n78 0 cap_cmim w=2.6u l=2.6u
v79 n79 0 dc 0.6 ac 1
x79 n79 0 cap_cmim w=2.6u l=2.6u
v80 n80 0 dc 0.6 ac 1
x80 n80 0 cap_cmim w=2.6u l=2.6u
v81 n81 0 dc 0.6 ac 1
x81 n81 0 cap_cmim w=2.6u l=2.6u
v82 n82 0 dc 0.6 ac 1
x82 n82 0 cap_cmim w=2.6u l=2.6u
v83 n83 0 dc 0.6 ac 1
x83 n83 0 cap_cmim w=2.6u l=2.6u
v84 n84 0 dc 0.6 ac 1
x84 n84 0 cap_cmim w=2.6u l=2.6u
v85 n85 0 dc 0.6 ac 1
x85 n85 0 cap_cmim w=2.6u l=2.6u
v86 n86 0 dc 0.6 ac 1
x86 n86 0 cap_cmim w=2.6u l=2.6u
v87 n87 0 dc 0.6 ac 1
x87 n87 0 cap_cmim w=2.6u l=2.6u
v88 n88 0 dc 0.6 ac 1
x88 n88 0 cap_cmim w=2.6u l=2.6u
v89 n89 0 dc 0.6 ac 1
x89 n89 0 cap_cmim w=2.6u l=2.6u
v90 n90 0 dc 0.6 ac 1
x90 n90 0 cap_cmim w=2.6u l=2.6u
v91 n91 0 dc 0.6 ac 1
x91 n91 0 cap_cmim w=2.6u l=2.6u
v92 n92 0 dc 0.6 ac 1
x92 n92 0 cap_cmim w=2.6u l=2.6u
v93 n93 0 dc 0.6 ac 1
x93 n93 0 cap_cmim w=2.6u l=2.6u
v94 n94 0 dc 0.6 ac 1
x94 n94 0 cap_cmim w=2.6u l=2.6u
v95 n95 0 dc 0.6 ac 1
x95 n95 0 cap_cmim w=2.6u l=2.6u
v96 n96 0 dc 0.6 ac 1
x96 n96 0 cap_cmim w=2.6u l=2.6u
v97 n97 0 dc 0.6 ac 1
x97 n97 0 cap_cmim w=2.6u l=2.6u
v98 n98 0 dc 0.6 ac 1
x98 n98 0 cap_cmim w=2.6u l=2.6u
v99 n99 0 dc 0.6 ac 1
x99 n99 0 cap_cmim w=2.6u l=2.6u
v100 n100 0 dc 0.6 ac 1
x100 n100 0 cap_cmim w=2.6u l=2.6u
v101 n101 0 dc 0.6 ac 1
x101 n101 0 cap_cmim w=2.6u l=2.6u
v102 n102 0 dc 0.6 ac 1
x102 n102 0 cap_cmim w=2.6u l=2.6u
v103 n103 0 dc 0.6 ac 1
x103 n103 0 cap_cmim w=2.6u l=2.6u
v104 n104 0 dc 0.6 ac 1
x104 n104 0 cap_cmim w=2.6u l=2.6u
v105 n105 0 dc 0.6 ac 1
x105 n105 0 cap_cmim w=2.6u l=2.6u
v106 n106 0 dc 0.6 ac 1
x106 n106 0 cap_cmim w=2.6u l=2.6u
v107 n107 0 dc 0.6 ac 1
x107 n107 0 cap_cmim w=2.6u l=2.6u
v108 n108 0 dc 0.6 ac 1
x108 n108 0 cap_cmim w=2.6u l=2.6u
v109 n109 0 dc 0.6 ac 1
x109 n109 0 cap_cmim w=2.6u l=2.6u
v110 n110 0 dc 0.6 ac 1
x110 n110 0 cap_cmim w=2.6u l=2.6u
v111 n111 0 dc 0.6 ac 1
x111 n111 0 cap_cmim w=2.6u l=2.6u
v112 n112 0 dc 0.6 ac 1
x112 n112 0 cap_cmim w=2.6u l=2.6u
v113 n113 0 dc 0.6 ac 1
x113 n113 0 cap_cmim w=2.6u l=2.6u
v114 n114 0 dc 0.6 ac 1
x114 n114 0 cap_cmim w=2.6u l=2.6u
v115 n115 0 dc 0.6 ac 1
x115 n115 0 cap_cmim w=2.6u l=2.6u
v116 n116 0 dc 0.6 ac 1
x116 n116 0 cap_cmim w=2.6u l=2.6u
v117 n117 0 dc 0.6 ac 1
x117 n117 0 cap_cmim w=2.6u l=2.6u
v118 n118 0 dc 0.6 ac 1
x118 n118 0 cap_cmim w=2.6u l=2.6u
v119 n119 0 dc 0.6 ac 1
x119 n119 0 cap_cmim w=2.6u l=2.6u
v120 n120 0 dc 0.6 ac 1
x120 n120 0 cap_cmim w=2.6u l=2.6u
v121 n121 0 dc 0.6 ac 1
x121 n121 0 cap_cmim w=2.6u l=2.6u
v122 n122 0 dc 0.6 ac 1
x122 n122 0 cap_cmim w=2.6u l=2.6u
v123 n123 0 dc 0.6 ac 1
x123 n123 0 cap_cmim w=2.6u l=2.6u
v124 n124 0 dc 0.6 ac 1
x124 n124 0 cap_cmim w=2.6u l=2.6u
v125 n125 0 dc 0.6 ac 1
x125 n125 0 cap_cmim w=2.6u l=2.6u
v126 n126 0 dc 0.6 ac 1
x126 n126 0 cap_cmim w=2.6u l=2.6u
v127 n127 0 dc 0.6 ac 1
x127 n127 0 cap_cmim w=2.6u l=2.6u
v128 n128 0 dc 0.6 ac 1
x128 n128 0 cap_cmim w=2.6u l=2.6u
v129 n129 0 dc 0.6 ac 1
x129 n129 0 cap_cmim w=2.6u l=2.6u
v130 n130 0 dc 0.6 ac 1
x130 n130 0 cap_cmim w=2.6u l=2.6u
v131 n131 0 dc 0.6 ac 1
x131 n131 0 cap_cmim w=2.6u l=2.6u
v132 n132 0 dc 0.6 ac 1
x132 n132 0 cap_cmim w=2.6u l=2.6u
v133 n133 0 dc 0.6 ac 1
x133 n133 0 cap_cmim w=2.6u l=2.6u
v134 n134 0 dc 0.6 ac 1
x134 n134 0 cap_cmim w=2.6u l=2.6u
v135 n135 0 dc 0.6 ac 1
x135 n135 0 cap_cmim w=2.6u l=2.6u
v136 n136 0 dc 0.6 ac 1
x136 n136 0 cap_cmim w=2.6u l=2.6u
v137 n137 0 dc 0.6 ac 1
x137 n137 0 cap_cmim w=2.6u l=2.6u
v138 n138 0 dc 0.6 ac 1
x138 n138 0 cap_cmim w=2.6u l=2.6u
v139 n139 0 dc 0.6 ac 1
x139 n139 0 cap_cmim w=2.6u l=2.6u
v140 n140 0 dc 0.6 ac 1
x140 n140 0 cap_cmim w=2.6u l=2.6u
v141 n141 0 dc 0.6 ac 1
x141 n141 0 cap_cmim w=2.6u l=2.6u
v142 n142 0 dc 0.6 ac 1
x142 n142 0 cap_cmim w=2.6u l=2.6u
v143 n143 0 dc 0.6 ac 1
x143 n143 0 cap_cmim w=2.6u l=2.6u
v144 n144 0 dc 0.6 ac 1
x144 n144 0 cap_cmim w=2.6u l=2.6u
v145 n145 0 dc 0.6 ac 1
x145 n145 0 cap_cmim w=2.6u l=2.6u
v146 n146 0 dc 0.6 ac 1
x146 n146 0 cap_cmim w=2.6u l=2.6u
v147 n147 0 dc 0.6 ac 1
x147 n147 0 cap_cmim w=2.6u l=2.6u
v148 n148 0 dc 0.6 ac 1
x148 n148 0 cap_cmim w=2.6u l=2.6u
v149 n149 0 dc 0.6 ac 1
x149 n149 0 cap_cmim w=2.6u l=2.6u
v150 n150 0 dc 0.6 ac 1
x150 n150 0 cap_cmim w=2.6u l=2.6u
v151 n151 0 dc 0.6 ac 1
x151 n151 0 cap_cmim w=2.6u l=2.6u
v152 n152 0 dc 0.6 ac 1
x152 n152 0 cap_cmim w=2.6u l=2.6u
v153 n153 0 dc 0.6 ac 1
x153 n153 0 cap_cmim w=2.6u l=2.6u
v154 n154 0 dc 0.6 ac 1
x154 n154 0 cap_cmim w=2.6u l=2.6u
v155 n155 0 dc 0.6 ac 1
x155 n155 0 cap_cmim w=2.6u l=2.6u
v156 n156 0 dc 0.6 ac 1
x156 n156 0 cap_cmim w=2.6u l=2.6u
v157 n157 0 dc 0.6 ac 1
x157 n157 0 cap_cmim w=2.6u l=2.6u
v158 n158 0 dc 0.6 ac 1
x158 n158 0 cap_cmim w=2.6u l=2.6u
v159 n159 0 dc 0.6 ac 1
x159 n159 0 cap_cmim w=2.6u l=2.6u
v160 n160 0 dc 0.6 ac 1
x160 n160 0 cap_cmim w=2.6u l=2.6u
v161 n161 0 dc 0.6 ac 1
x161 n161 0 cap_cmim w=2.6u l=2.6u
v162 n162 0 dc 0.6 ac 1
x162 n162 0 cap_cmim w=2.6u l=2.6u
v163 n163 0 dc 0.6 ac 1
x163 n163 0 cap_cmim w=2.6u l=2.6u
v164 n164 0 dc 0.6 ac 1
x164 n164 0 cap_cmim w=2.6u l=2.6u
v165 n165 0 dc 0.6 ac 1
x165 n165 0 cap_cmim w=2.6u l=2.6u
v166 n166 0 dc 0.6 ac 1
x166 n166 0 cap_cmim w=2.6u l=2.6u
v167 n167 0 dc 0.6 ac 1
x167 n167 0 cap_cmim w=2.6u l=2.6u
v168 n168 0 dc 0.6 ac 1
x168 n168 0 cap_cmim w=2.6u l=2.6u
v169 n169 0 dc 0.6 ac 1
x169 n169 0 cap_cmim w=2.6u l=2.6u
v170 n170 0 dc 0.6 ac 1
x170 n170 0 cap_cmim w=2.6u l=2.6u
v171 n171 0 dc 0.6 ac 1
x171 n171 0 cap_cmim w=2.6u l=2.6u
v172 n172 0 dc 0.6 ac 1
x172 n172 0 cap_cmim w=2.6u l=2.6u
v173 n173 0 dc 0.6 ac 1
x173 n173 0 cap_cmim w=2.6u l=2.6u
v174 n174 0 dc 0.6 ac 1
x174 n174 0 cap_cmim w=2.6u l=2.6u
v175 n175 0 dc 0.6 ac 1
x175 n175 0 cap_cmim w=2.6u l=2.6u
v176 n176 0 dc 0.6 ac 1
x176 n176 0 cap_cmim w=2.6u l=2.6u
v177 n177 0 dc 0.6 ac 1
x177 n177 0 cap_cmim w=2.6u l=2.6u
v178 n178 0 dc 0.6 ac 1
x178 n178 0 cap_cmim w=2.6u l=2.6u
v179 n179 0 dc 0.6 ac 1
x179 n179 0 cap_cmim w=2.6u l=2.6u
v180 n180 0 dc 0.6 ac 1
x180 n180 0 cap_cmim w=2.6u l=2.6u
v181 n181 0 dc 0.6 ac 1
x181 n181 0 cap_cmim w=2.6u l=2.6u
v182 n182 0 dc 0.6 ac 1
x182 n182 0 cap_cmim w=2.6u l=2.6u
v183 n183 0 dc 0.6 ac 1
x183 n183 0 cap_cmim w=2.6u l=2.6u
v184 n184 0 dc 0.6 ac 1
x184 n184 0 cap_cmim w=2.6u l=2.6u
v185 n185 0 dc 0.6 ac 1
x185 n185 0 cap_cmim w=2.6u l=2.6u
v186 n186 0 dc 0.6 ac 1
x186 n186 0 cap_cmim w=2.6u l=2.6u
v187 n187 0 dc 0.6 ac 1
x187 n187 0 cap_cmim w=2.6u l=2.6u
v188 n188 0 dc 0.6 ac 1
x188 n188 0 cap_cmim w=2.6u l=2.6u
v189 n189 0 dc 0.6 ac 1
x189 n189 0 cap_cmim w=2.6u l=2.6u
v190 n190 0 dc 0.6 ac 1
x190 n190 0 cap_cmim w=2.6u l=2.6u
v191 n191 0 dc 0.6 ac 1
x191 n191 0 cap_cmim w=2.6u l=2.6u
v192 n192 0 dc 0.6 ac 1
x192 n192 0 cap_cmim w=2.6u l=2.6u
v193 n193 0 dc 0.6 ac 1
x193 n193 0 cap_cmim w=2.6u l=2.6u
v194 n194 0 dc 0.6 ac 1
x194 n194 0 cap_cmim w=2.6u l=2.6u
v195 n195 0 dc 0.6 ac 1
x195 n195 0 cap_cmim w=2.6u l=2.6u
v196 n196 0 dc 0.6 ac 1
x196 n196 0 cap_cmim w=2.6u l=2.6u
v197 n197 0 dc 0.6 ac 1
x197 n197 0 cap_cmim w=2.6u l=2.6u
v198 n198 0 dc 0.6 ac 1
x198 n198 0 cap_cmim w=2.6u l=2.6u
v199 n199 0 dc 0.6 ac 1
x199 n199 0 cap_cmim w=2.6u l=2.6u

.control
set num_threads=1
ac lin 1 1meg 1meg
let c = vector(200)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127 128 129 130 131 132 133 134 135 136 137 138 139 140 141 142 143 144 145 146 147 148 149 150 151 152 153 154 155 156 157 158 159 160 161 162 163 164 165 166 167 168 169 170 171 172 173 174 175 176 177 178 179 180 181 182 183 184 185 186 187 188 189 190 191 192 193 194 195 196 197 198 199
  let c[$k] = -imag(i(v$k))/(2*pi*1e6)
end
let m = mean(c)
let s = sqrt(mean((c - m)^2)*200/199)
let value = s/m
echo "unit_sigma = $&value"
echo "unit_mean_f = $&m"
.endc
.end
