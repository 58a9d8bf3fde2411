* bq_ptat: self-biased dVBE/R1 PTAT current generator with its own start-up
.subckt bq_ptat VDD VSS IPTAT_DAC IBIAS_OTA1 IBIAS_OTA2 IBIAS_AUX

* ---- dVBE core, pnp 1 : 64
* output error, trimmed (PTAT): Is ratio, mirror ratio
* not trimmed: pair, load, xti, mirror drift
* Q1: 3 units, centre of 195
XQ1a VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1b VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1c VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q2: 192 units around Q1
XQ2_000 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_001 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_002 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_003 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_004 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_005 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_006 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_007 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_008 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_009 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_010 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_011 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_012 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_013 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_014 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_015 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_016 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_017 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_018 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_019 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_020 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_021 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_022 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_023 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_024 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_025 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_026 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_027 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_028 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_029 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_030 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_031 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_032 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_033 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_034 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_035 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_036 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_037 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_038 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_039 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_040 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_041 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_042 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_043 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_044 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_045 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_046 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_047 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_048 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_049 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_050 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_051 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_052 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_053 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_054 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_055 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_056 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_057 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_058 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_059 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_060 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_061 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_062 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_063 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_064 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_065 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_066 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_067 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_068 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_069 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_070 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_071 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_072 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_073 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_074 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_075 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_076 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_077 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_078 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_079 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_080 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_081 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_082 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_083 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_084 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_085 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_086 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_087 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_088 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_089 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_090 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_091 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_092 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_093 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_094 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_095 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_096 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_097 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_098 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_099 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_100 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_101 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_102 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_103 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_104 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_105 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_106 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_107 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_108 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_109 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_110 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_111 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_112 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_113 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_114 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_115 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_116 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_117 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_118 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_119 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_120 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_121 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_122 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_123 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_124 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_125 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_126 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_127 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_128 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_129 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_130 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_131 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_132 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_133 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_134 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_135 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_136 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_137 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_138 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_139 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_140 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_141 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_142 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_143 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_144 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_145 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_146 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_147 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_148 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_149 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_150 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_151 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_152 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_153 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_154 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_155 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_156 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_157 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_158 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_159 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_160 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_161 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_162 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_163 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_164 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_165 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_166 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_167 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_168 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_169 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_170 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_171 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_172 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_173 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_174 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_175 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_176 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_177 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_178 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_179 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_180 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_181 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_182 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_183 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_184 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_185 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_186 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_187 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_188 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_189 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_190 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_191 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1: 12 RL segments, 108 kohm
XR1a B r1 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1b r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1c r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1d r3 r4 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1e r4 r5 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1f r5 r6 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1g r6 r7 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1h r7 r8 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1i r8 r9 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1j r9 r10 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1k r10 r11 VSS sky130_fd_pr__res_high_po w=1 l=26.5
XR1l r11 E2 VSS sky130_fd_pr__res_high_po w=1 l=26.5

* ---- degenerated lvt mirror on G
* RD: 504 kohm, 0.50 V at 1 uA; P: gm/ID 13 at 17 nA/um, L 20, tt table
XRD1 VDD n1 VSS sky130_fd_pr__res_high_po w=1 l=1500
XP1 A G n1 VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRD2 VDD n2 VSS sky130_fd_pr__res_high_po w=1 l=1500
XP2 B G n2 VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRDD VDD nd VSS sky130_fd_pr__res_high_po w=1 l=1500
XPD IPTAT_DAC G nd VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
* bias outputs: 1 uA as P1
XRO1 VDD no1 VSS sky130_fd_pr__res_high_po w=1 l=1500
XPO1 IBIAS_OTA1 G no1 VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 0.5 uA: half width, twice RD
XRO2 VDD no2 VSS sky130_fd_pr__res_high_po w=1 l=3000
XPO2 IBIAS_OTA2 G no2 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
XRAX VDD nax VSS sky130_fd_pr__res_high_po w=1 l=3000
XPAX axn G nax VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
* XPAX drives IBIAS_AUX through the second mirror pair at the end of the cell
* start-up sense: 0.25 uA into MNB
XRB VDD nb VSS sky130_fd_pr__res_high_po w=1 l=6000
XPB VBN G nb VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58

* ---- amplifier bias from the core
* PBF: 0.2 uA PTAT, so gm1 stays flat
XRBF VDD nbf VSS sky130_fd_pr__res_high_po w=1 l=7500
XPBF VBF G nbf VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNF VBF VBF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- amplifier stage 1
* MT: 4 x MNF, 0.8 uA tail
XMT  T   VBF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* M1, M2: gm/ID 24 at 4 nA/um, L 20, tt table
XM1  D   A   T   VSS sky130_fd_pr__nfet_01v8 w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2  X2  B   T   VSS sky130_fd_pr__nfet_01v8 w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
* M3, M4: gm/ID 8 at 21 nA/um, L 40 stack, tt table
XM3a n3a D VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM3b D D n3a VDD sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM4a n4a D VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM4b X2 D n4a VDD sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---- amplifier stage 2
* M5: 4 x load W/L at 4.6 x its current
XM5  GA  X2 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58
* M6: 8 x MNF, 1.6 uA
XM6  GA  VB6 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M6 enabled after release
XM6E VB6 XSB VBF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6D VB6 XS  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIP XSB XS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN XSB XS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller: Cc 10.1 pF, Rz 114 kohm; PM 52 deg at least, ptat_loop
XRZ  GA nc VSS sky130_fd_pr__res_high_po w=1 l=350
XCC  nc X2 sky130_fd_pr__cap_mim_m3_1 w=71 l=71
* gate-line tap (ptat_loop opens it)
XRG  GA G sky130_fd_pr__res_generic_po w=1 l=1

* ---- start-up
* MNB: core-current sense
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.73 as=0.73 pd=5.58 ps=5.58
* XS pull-up: lvt, rises early in the ramp
XMSPa s1 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSPb XS VSS s1  VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* MSD: release at about half current
XMSD  XS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* hysteresis
XMSH1 XS XSB hs VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH2 hs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MS1 pulls G; MSX, MSY tie X2, D to G
XMS1 Y  XS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSG Y  XS G   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSX X2 XS G   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSY D  XS X2  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- IBIAS_AUX through a second mirror pair, so that no device on G has a port as its drain:
* bq_s2d's start-up drives its VCMS, which is this port, to 1.2 .. 1.5 V; that took an output
* on G out of saturation and kicked G (design-failure notes, PTAT start-up under load). The
* pair is the cell's last devices, so every other device keeps its mismatch draw (the kit
* draws per instance, in netlist order)
* MAX : MAY = 5 : 1, unit W 1 L 4 at 0.1 uA: gm/ID 20 at 0.13 uA/um, VGS 0.58 V, L 4, tt table
XMAX axn axn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAY axp axn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PAY : PAZ = 1 : 5, pfet unit W 1 L 4 at 0.1 uA: gm/ID 15 at 0.07 uA/um, VSG 1.10 V, L 4, tt
* table; PAZ's VDsat 0.09 V at ss_cold, -40 C and 0.14 V at ff_hot, 105 C (operating points,
* 2026-12-26): it stays saturated up to IBIAS_AUX = VDD - 0.15 V
XPAY axp axp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAZ IBIAS_AUX axp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bq_ptat
