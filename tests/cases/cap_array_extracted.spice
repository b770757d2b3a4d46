* cap_array_extracted.spice    the extracted array with two half units resized
* Made by `signoff extract signoff/furl.toml furl_cap_array` on the ten-capacitor
* array of tests/cases/furl_cap_array.json, lines as written. Then the width of
* one half unit of c1a (X4) was raised from 9.075 to 9.2554 um, 2 % more area,
* and that of one of c4b (X12) lowered to 8.8935 um, 2 % less.
* furl_cap_array, extracted by Magic
.subckt furl_cap_array c1a_top c1a_bot c2a_top c2a_bot c3a_top c3a_bot c4a_top c4a_bot c1b_top c1b_bot c2b_top c2b_bot c3b_top c3b_bot c4b_top c4b_bot sha_top sha_bot shb_top shb_bot vss
X0 vss vss cap_cmim l=9.075u w=9.075u
X1 vss vss cap_cmim l=9.075u w=9.075u
X2 vss vss cap_cmim l=9.075u w=9.075u
X3 c1b_top c1b_bot cap_cmim l=9.075u w=9.075u
X4 c1a_top c1a_bot cap_cmim l=9.075u w=9.2554u
X5 vss vss cap_cmim l=9.075u w=9.075u
X6 c1a_top c1a_bot cap_cmim l=9.075u w=9.075u
X7 c3a_top c3a_bot cap_cmim l=9.075u w=9.075u
X8 vss vss cap_cmim l=9.075u w=9.075u
X9 c3b_top c3b_bot cap_cmim l=9.075u w=9.075u
X10 c3a_top c3a_bot cap_cmim l=9.075u w=9.075u
X11 vss vss cap_cmim l=9.075u w=9.075u
X12 c4b_top c4b_bot cap_cmim l=9.075u w=8.8935u
X13 vss vss cap_cmim l=9.075u w=9.075u
X14 c2b_top c2b_bot cap_cmim l=9.075u w=9.075u
X15 c4a_top c4a_bot cap_cmim l=9.075u w=9.075u
X16 c4b_top c4b_bot cap_cmim l=9.075u w=9.075u
X17 vss vss cap_cmim l=9.075u w=9.075u
X18 sha_top sha_bot cap_cmim l=9.075u w=9.075u
X19 c2b_top c2b_bot cap_cmim l=9.075u w=9.075u
X20 c2a_top c2a_bot cap_cmim l=9.075u w=9.075u
X21 vss vss cap_cmim l=9.075u w=9.075u
X22 c1b_top c1b_bot cap_cmim l=9.075u w=9.075u
X23 vss vss cap_cmim l=9.075u w=9.075u
X24 c3b_top c3b_bot cap_cmim l=9.075u w=9.075u
X25 shb_top shb_bot cap_cmim l=9.075u w=9.075u
X26 sha_top sha_bot cap_cmim l=9.075u w=9.075u
X27 vss vss cap_cmim l=9.075u w=9.075u
X28 vss vss cap_cmim l=9.075u w=9.075u
X29 vss vss cap_cmim l=9.075u w=9.075u
X30 vss vss cap_cmim l=9.075u w=9.075u
X31 vss vss cap_cmim l=9.075u w=9.075u
X32 vss vss cap_cmim l=9.075u w=9.075u
X33 vss vss cap_cmim l=9.075u w=9.075u
X34 shb_top shb_bot cap_cmim l=9.075u w=9.075u
X35 vss vss cap_cmim l=9.075u w=9.075u
X36 c4a_top c4a_bot cap_cmim l=9.075u w=9.075u
X37 vss vss cap_cmim l=9.075u w=9.075u
X38 vss vss cap_cmim l=9.075u w=9.075u
X39 c2a_top c2a_bot cap_cmim l=9.075u w=9.075u
X40 vss vss cap_cmim l=9.075u w=9.075u
X41 vss vss cap_cmim l=9.075u w=9.075u
Cw0 c1a_bot c1a_top 2.07009e-15
Cw1 c1a_bot c1b_bot 1.70154e-14
Cw2 c1a_bot c1b_top 1.4287e-16
Cw3 c1a_bot c2a_bot 1.65185e-14
Cw4 c1a_bot c2a_top 3.554e-17
Cw5 c1a_bot c2b_bot 8.175e-17
Cw6 c1a_bot c2b_top 1.139e-17
Cw7 c1a_bot c3a_bot 9.113e-17
Cw8 c1a_bot c3a_top 9.29e-18
Cw9 c1a_bot c3b_bot 8.085e-17
Cw10 c1a_bot c3b_top 1.02e-17
Cw11 c1a_bot c4a_bot 9.3435e-16
Cw12 c1a_bot c4a_top 3.35e-16
Cw13 c1a_bot c4b_bot 5.7595e-16
Cw14 c1a_bot c4b_top 5.542e-17
Cw15 c1a_bot sha_bot 8.608e-17
Cw16 c1a_bot shb_bot 7.028e-17
Cw17 c1a_bot vss 2.95933e-14
Cw18 c1a_top c1b_bot 4.2976e-16
Cw19 c1a_top c1b_top 1.66335e-14
Cw20 c1a_top c2a_bot 3.591e-17
Cw21 c1a_top c2a_top 1.67685e-14
Cw22 c1a_top c2b_bot 1.208e-17
Cw23 c1a_top c2b_top 8.766e-17
Cw24 c1a_top c3a_bot 9.29e-18
Cw25 c1a_top c3a_top 9.552e-17
Cw26 c1a_top c3b_bot 1.052e-17
Cw27 c1a_top c3b_top 8.574e-17
Cw28 c1a_top c4a_bot 3.35e-16
Cw29 c1a_top c4a_top 2.7221e-16
Cw30 c1a_top c4b_bot 3.3159e-16
Cw31 c1a_top c4b_top 2.438e-16
Cw32 c1a_top sha_top 8.608e-17
Cw33 c1a_top shb_top 7.028e-17
Cw34 c1a_top vss 2.84476e-14
Cw35 c1b_bot c1b_top 1.87608e-15
Cw36 c1b_bot c2a_bot 7.516e-17
Cw37 c1b_bot c2b_bot 1.64959e-14
Cw38 c1b_bot c2b_top 3.473e-17
Cw39 c1b_bot c3a_bot 8.085e-17
Cw40 c1b_bot c3a_top 1.052e-17
Cw41 c1b_bot c3b_bot 7.057e-17
Cw42 c1b_bot c3b_top 1.146e-17
Cw43 c1b_bot c4a_bot 5.7595e-16
Cw44 c1b_bot c4a_top 3.3159e-16
Cw45 c1b_bot c4b_bot 1.66748e-14
Cw46 c1b_bot c4b_top 1.5346e-16
Cw47 c1b_bot sha_bot 7.516e-17
Cw48 c1b_bot shb_bot 5.936e-17
Cw49 c1b_bot vss 2.16197e-14
Cw50 c1b_top c2a_top 7.516e-17
Cw51 c1b_top c2b_bot 3.484e-17
Cw52 c1b_top c2b_top 1.6746e-14
Cw53 c1b_top c3a_bot 1.02e-17
Cw54 c1b_top c3a_top 8.574e-17
Cw55 c1b_top c3b_bot 1.146e-17
Cw56 c1b_top c3b_top 7.596e-17
Cw57 c1b_top c4a_bot 5.542e-17
Cw58 c1b_top c4a_top 2.438e-16
Cw59 c1b_top c4b_bot 1.5346e-16
Cw60 c1b_top c4b_top 1.66257e-14
Cw61 c1b_top sha_top 7.516e-17
Cw62 c1b_top shb_top 5.936e-17
Cw63 c1b_top vss 2.05961e-14
Cw64 c2a_bot c2a_top 2.07009e-15
Cw65 c2a_bot c2b_bot 1.70154e-14
Cw66 c2a_bot c2b_top 1.4287e-16
Cw67 c2a_bot c3a_bot 1.71544e-14
Cw68 c2a_bot c3a_top 3.35e-16
Cw69 c2a_bot c3b_bot 5.7595e-16
Cw70 c2a_bot c3b_top 5.542e-17
Cw71 c2a_bot c4a_bot 8.608e-17
Cw72 c2a_bot c4b_bot 7.516e-17
Cw73 c2a_bot sha_bot 3.0351e-16
Cw74 c2a_bot sha_top 4.483e-17
Cw75 c2a_bot shb_bot 8.255e-17
Cw76 c2a_bot shb_top 2.159e-17
Cw77 c2a_bot vss 1.30761e-14
Cw78 c2a_top c2b_bot 4.2976e-16
Cw79 c2a_top c2b_top 1.66335e-14
Cw80 c2a_top c3a_bot 3.35e-16
Cw81 c2a_top c3a_top 1.64923e-14
Cw82 c2a_top c3b_bot 3.3159e-16
Cw83 c2a_top c3b_top 2.438e-16
Cw84 c2a_top c4a_top 8.608e-17
Cw85 c2a_top c4b_top 7.516e-17
Cw86 c2a_top sha_bot 4.52e-17
Cw87 c2a_top sha_top 5.5789e-16
Cw88 c2a_top shb_bot 2.26e-17
Cw89 c2a_top shb_top 9.336e-17
Cw90 c2a_top vss 1.16874e-14
Cw91 c2b_bot c2b_top 1.87608e-15
Cw92 c2b_bot c3a_bot 5.7595e-16
Cw93 c2b_bot c3a_top 3.3159e-16
Cw94 c2b_bot c3b_bot 3.28948e-14
Cw95 c2b_bot c3b_top 1.5346e-16
Cw96 c2b_bot c4a_bot 7.516e-17
Cw97 c2b_bot c4b_bot 6.424e-17
Cw98 c2b_bot sha_bot 8.085e-17
Cw99 c2b_bot sha_top 1.052e-17
Cw100 c2b_bot shb_bot 2.7725e-16
Cw101 c2b_bot shb_top 4.619e-17
Cw102 c2b_bot vss 5.11142e-15
Cw103 c2b_top c3a_bot 5.542e-17
Cw104 c2b_top c3a_top 2.438e-16
Cw105 c2b_top c3b_bot 1.5346e-16
Cw106 c2b_top c3b_top 3.28458e-14
Cw107 c2b_top c4a_top 7.516e-17
Cw108 c2b_top c4b_top 6.424e-17
Cw109 c2b_top sha_bot 1.02e-17
Cw110 c2b_top sha_top 8.574e-17
Cw111 c2b_top shb_bot 4.63e-17
Cw112 c2b_top shb_top 5.3271e-16
Cw113 c2b_top vss 3.84693e-15
Cw114 c3a_bot c3a_top 2.07009e-15
Cw115 c3a_bot c3b_bot 1.70154e-14
Cw116 c3a_bot c3b_top 1.4287e-16
Cw117 c3a_bot c4a_bot 1.65185e-14
Cw118 c3a_bot c4a_top 3.554e-17
Cw119 c3a_bot c4b_bot 8.175e-17
Cw120 c3a_bot c4b_top 1.139e-17
Cw121 c3a_bot sha_bot 2.9846e-16
Cw122 c3a_bot sha_top 3.591e-17
Cw123 c3a_bot shb_bot 7.028e-17
Cw124 c3a_bot vss 1.30351e-14
Cw125 c3a_top c3b_bot 4.2976e-16
Cw126 c3a_top c3b_top 1.66335e-14
Cw127 c3a_top c4a_bot 3.591e-17
Cw128 c3a_top c4a_top 1.67685e-14
Cw129 c3a_top c4b_bot 1.208e-17
Cw130 c3a_top c4b_top 8.766e-17
Cw131 c3a_top sha_bot 3.554e-17
Cw132 c3a_top sha_top 5.4845e-16
Cw133 c3a_top shb_top 7.028e-17
Cw134 c3a_top vss 1.16482e-14
Cw135 c3b_bot c3b_top 1.87608e-15
Cw136 c3b_bot c4a_bot 7.516e-17
Cw137 c3b_bot c4b_bot 1.64959e-14
Cw138 c3b_bot c4b_top 3.473e-17
Cw139 c3b_bot sha_bot 8.175e-17
Cw140 c3b_bot sha_top 1.208e-17
Cw141 c3b_bot shb_bot 2.7093e-16
Cw142 c3b_bot shb_top 3.484e-17
Cw143 c3b_bot vss 5.10164e-15
Cw144 c3b_top c4a_top 7.516e-17
Cw145 c3b_top c4b_bot 3.484e-17
Cw146 c3b_top c4b_top 1.6746e-14
Cw147 c3b_top sha_bot 1.139e-17
Cw148 c3b_top sha_top 8.766e-17
Cw149 c3b_top shb_bot 3.473e-17
Cw150 c3b_top shb_top 5.2099e-16
Cw151 c3b_top vss 3.84242e-15
Cw152 c4a_bot c4a_top 2.07009e-15
Cw153 c4a_bot c4b_bot 1.70154e-14
Cw154 c4a_bot c4b_top 1.4287e-16
Cw155 c4a_bot sha_bot 8.608e-17
Cw156 c4a_bot shb_bot 7.028e-17
Cw157 c4a_bot vss 2.95276e-14
Cw158 c4a_top c4b_bot 4.2976e-16
Cw159 c4a_top c4b_top 1.66335e-14
Cw160 c4a_top sha_top 8.608e-17
Cw161 c4a_top shb_top 7.028e-17
Cw162 c4a_top vss 2.83801e-14
Cw163 c4b_bot c4b_top 1.87608e-15
Cw164 c4b_bot sha_bot 7.516e-17
Cw165 c4b_bot shb_bot 5.936e-17
Cw166 c4b_bot vss 2.16106e-14
Cw167 c4b_top sha_top 7.516e-17
Cw168 c4b_top shb_top 5.936e-17
Cw169 c4b_top vss 2.05923e-14
Cw170 sha_bot sha_top 2.40509e-15
Cw171 sha_bot shb_bot 1.75113e-14
Cw172 sha_bot shb_top 1.9829e-16
Cw173 sha_bot vss 4.53743e-14
Cw174 sha_top shb_bot 7.6135e-16
Cw175 sha_top shb_top 1.67972e-14
Cw176 sha_top vss 4.39986e-14
Cw177 shb_bot shb_top 2.02954e-15
Cw178 shb_bot vss 2.48395e-14
Cw179 shb_top vss 2.3582e-14
.ends furl_cap_array
