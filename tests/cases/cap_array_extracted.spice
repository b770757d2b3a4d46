* cap_array_extracted.spice    the extracted array with two half units resized
* Made by `signoff extract signoff/furl.toml furl_cap_array` on the ten-capacitor
* array of tests/cases/furl_cap_array.json (channel by row class, 8.75 um), lines
* as written. Then the width of one half unit of c1a (X18) was raised from 9.075
* to 9.2554 um, 2 % more area, and that of one of c4b (X27) lowered to 8.8935 um,
* 2 % less.
* furl_cap_array, extracted by Magic
.subckt furl_cap_array c1a_top c1a_bot c2a_top c2a_bot c3a_top c3a_bot c4a_top c4a_bot c1b_top c1b_bot c2b_top c2b_bot c3b_top c3b_bot c4b_top c4b_bot sha_top sha_bot shb_top shb_bot vss
X0 vss vss cap_cmim l=9.075u w=9.075u
X1 vss vss cap_cmim l=9.075u w=9.075u
X2 vss vss cap_cmim l=9.075u w=9.075u
X3 vss vss cap_cmim l=9.075u w=9.075u
X4 vss vss cap_cmim l=9.075u w=9.075u
X5 c3b_top c3b_bot cap_cmim l=9.075u w=9.075u
X6 c3a_top c3a_bot cap_cmim l=9.075u w=9.075u
X7 vss vss cap_cmim l=9.075u w=9.075u
X8 vss vss cap_cmim l=9.075u w=9.075u
X9 vss vss cap_cmim l=9.075u w=9.075u
X10 vss vss cap_cmim l=9.075u w=9.075u
X11 c3b_top c3b_bot cap_cmim l=9.075u w=9.075u
X12 vss vss cap_cmim l=9.075u w=9.075u
X13 c2b_top c2b_bot cap_cmim l=9.075u w=9.075u
X14 vss vss cap_cmim l=9.075u w=9.075u
X15 vss vss cap_cmim l=9.075u w=9.075u
X16 c4a_top c4a_bot cap_cmim l=9.075u w=9.075u
X17 vss vss cap_cmim l=9.075u w=9.075u
X18 c1a_top c1a_bot cap_cmim l=9.075u w=9.2554u
X19 sha_top sha_bot cap_cmim l=9.075u w=9.075u
X20 vss vss cap_cmim l=9.075u w=9.075u
X21 vss vss cap_cmim l=9.075u w=9.075u
X22 vss vss cap_cmim l=9.075u w=9.075u
X23 vss vss cap_cmim l=9.075u w=9.075u
X24 c1a_top c1a_bot cap_cmim l=9.075u w=9.075u
X25 c1b_top c1b_bot cap_cmim l=9.075u w=9.075u
X26 vss vss cap_cmim l=9.075u w=9.075u
X27 c4b_top c4b_bot cap_cmim l=9.075u w=8.8935u
X28 c4a_top c4a_bot cap_cmim l=9.075u w=9.075u
X29 c3a_top c3a_bot cap_cmim l=9.075u w=9.075u
X30 vss vss cap_cmim l=9.075u w=9.075u
X31 shb_top shb_bot cap_cmim l=9.075u w=9.075u
X32 sha_top sha_bot cap_cmim l=9.075u w=9.075u
X33 vss vss cap_cmim l=9.075u w=9.075u
X34 c4b_top c4b_bot cap_cmim l=9.075u w=9.075u
X35 c2a_top c2a_bot cap_cmim l=9.075u w=9.075u
X36 c1b_top c1b_bot cap_cmim l=9.075u w=9.075u
X37 c2a_top c2a_bot cap_cmim l=9.075u w=9.075u
X38 shb_top shb_bot cap_cmim l=9.075u w=9.075u
X39 c2b_top c2b_bot cap_cmim l=9.075u w=9.075u
X40 vss vss cap_cmim l=9.075u w=9.075u
X41 vss vss cap_cmim l=9.075u w=9.075u
Cw0 c1a_bot c1a_top 1.84477e-15
Cw1 c1a_bot c1b_bot 1.20682e-15
Cw2 c1a_bot c1b_top 1.355e-16
Cw3 c1a_bot c2a_bot 1.68334e-14
Cw4 c1a_bot c2a_top 9.62e-18
Cw5 c1a_bot c2b_bot 6.675e-17
Cw6 c1a_bot c2b_top 2.01e-18
Cw7 c1a_bot c3a_bot 6.319e-17
Cw8 c1a_bot c3a_top 3.27e-18
Cw9 c1a_bot c3b_bot 6.651e-17
Cw10 c1a_bot c3b_top 1.84e-18
Cw11 c1a_bot c4a_bot 1.23249e-14
Cw12 c1a_bot c4a_top 2.343e-17
Cw13 c1a_bot c4b_bot 1.4033e-16
Cw14 c1a_bot c4b_top 4.368e-17
Cw15 c1a_bot sha_bot 5.451e-17
Cw16 c1a_bot shb_bot 5.451e-17
Cw17 c1a_bot vss 4.60022e-14
Cw18 c1a_top c1b_bot 1.1478e-16
Cw19 c1a_top c1b_top 1.14797e-15
Cw20 c1a_top c2a_bot 9.26e-18
Cw21 c1a_top c2a_top 1.46008e-14
Cw22 c1a_top c2b_bot 7.7e-18
Cw23 c1a_top c2b_top 8.969e-17
Cw24 c1a_top c3a_bot 3.27e-18
Cw25 c1a_top c3a_top 8.427e-17
Cw26 c1a_top c3b_bot 6.82e-18
Cw27 c1a_top c3b_top 8.684e-17
Cw28 c1a_top c4a_bot 2.343e-17
Cw29 c1a_top c4a_top 1.22752e-14
Cw30 c1a_top c4b_bot 1.529e-17
Cw31 c1a_top c4b_top 1.3579e-16
Cw32 c1a_top sha_top 6.772e-17
Cw33 c1a_top shb_top 6.772e-17
Cw34 c1a_top vss 2.81536e-14
Cw35 c1b_bot c1b_top 1.86089e-15
Cw36 c1b_bot c2a_bot 4.878e-17
Cw37 c1b_bot c2b_bot 1.70526e-14
Cw38 c1b_bot c2b_top 9.42e-18
Cw39 c1b_bot c3a_bot 5.105e-17
Cw40 c1b_bot c3a_top 6.82e-18
Cw41 c1b_bot c3b_bot 6.411e-17
Cw42 c1b_bot c3b_top 4.92e-18
Cw43 c1b_bot c4a_bot 1.3982e-16
Cw44 c1b_bot c4a_top 1.529e-17
Cw45 c1b_bot c4b_bot 1.77929e-14
Cw46 c1b_bot c4b_top 1.3659e-16
Cw47 c1b_bot sha_bot 5.451e-17
Cw48 c1b_bot shb_bot 5.451e-17
Cw49 c1b_bot vss 4.35848e-14
Cw50 c1b_top c2a_top 6.162e-17
Cw51 c1b_top c2b_bot 9.75e-18
Cw52 c1b_top c2b_top 1.49557e-14
Cw53 c1b_top c3a_bot 1.84e-18
Cw54 c1b_top c3a_top 6.661e-17
Cw55 c1b_top c3b_bot 4.92e-18
Cw56 c1b_top c3b_top 7.464e-17
Cw57 c1b_top c4a_bot 4.368e-17
Cw58 c1b_top c4a_top 1.3566e-16
Cw59 c1b_top c4b_bot 1.3659e-16
Cw60 c1b_top c4b_top 1.7804e-14
Cw61 c1b_top sha_top 6.772e-17
Cw62 c1b_top shb_top 6.772e-17
Cw63 c1b_top vss 2.60866e-14
Cw64 c2a_bot c2a_top 1.84477e-15
Cw65 c2a_bot c2b_bot 1.22229e-15
Cw66 c2a_bot c2b_top 1.355e-16
Cw67 c2a_bot c3a_bot 2.90941e-14
Cw68 c2a_bot c3a_top 2.343e-17
Cw69 c2a_bot c3b_bot 1.5528e-16
Cw70 c2a_bot c3b_top 4.368e-17
Cw71 c2a_bot c4a_bot 6.424e-17
Cw72 c2a_bot c4b_bot 4.93e-17
Cw73 c2a_bot sha_bot 6.184e-17
Cw74 c2a_bot sha_top 1.289e-17
Cw75 c2a_bot shb_bot 5.929e-17
Cw76 c2a_bot shb_top 3.85e-18
Cw77 c2a_bot vss 2.91715e-14
Cw78 c2a_top c2b_bot 1.1478e-16
Cw79 c2a_top c2b_top 1.1682e-15
Cw80 c2a_top c3a_bot 2.343e-17
Cw81 c2a_top c3a_top 2.67989e-14
Cw82 c2a_top c3b_bot 1.529e-17
Cw83 c2a_top c3b_top 1.5589e-16
Cw84 c2a_top c4a_top 8.185e-17
Cw85 c2a_top c4b_top 6.175e-17
Cw86 c2a_top sha_bot 1.253e-17
Cw87 c2a_top sha_top 8.696e-17
Cw88 c2a_top shb_bot 1.452e-17
Cw89 c2a_top shb_top 8.054e-17
Cw90 c2a_top vss 1.35773e-14
Cw91 c2b_bot c2b_top 1.86089e-15
Cw92 c2b_bot c3a_bot 1.5528e-16
Cw93 c2b_bot c3a_top 1.529e-17
Cw94 c2b_bot c3b_bot 3.47795e-14
Cw95 c2b_bot c3b_top 1.3659e-16
Cw96 c2b_bot c4a_bot 6.424e-17
Cw97 c2b_bot c4b_bot 6.424e-17
Cw98 c2b_bot sha_bot 5.678e-17
Cw99 c2b_bot sha_top 6.82e-18
Cw100 c2b_bot shb_bot 6.454e-17
Cw101 c2b_bot shb_top 1.433e-17
Cw102 c2b_bot vss 2.65485e-14
Cw103 c2b_top c3a_bot 4.368e-17
Cw104 c2b_top c3a_top 1.5589e-16
Cw105 c2b_top c3b_bot 1.3659e-16
Cw106 c2b_top c3b_top 3.26901e-14
Cw107 c2b_top c4a_top 8.185e-17
Cw108 c2b_top c4b_top 8.185e-17
Cw109 c2b_top sha_bot 1.84e-18
Cw110 c2b_top sha_top 7.27e-17
Cw111 c2b_top shb_bot 1.466e-17
Cw112 c2b_top shb_top 6.996e-17
Cw113 c2b_top vss 1.11662e-14
Cw114 c3a_bot c3a_top 1.84477e-15
Cw115 c3a_bot c3b_bot 1.22229e-15
Cw116 c3a_bot c3b_top 1.355e-16
Cw117 c3a_bot c4a_bot 1.68362e-14
Cw118 c3a_bot c4a_top 9.62e-18
Cw119 c3a_bot c4b_bot 5.181e-17
Cw120 c3a_bot c4b_top 2.01e-18
Cw121 c3a_bot sha_bot 6.008e-17
Cw122 c3a_bot sha_top 9.26e-18
Cw123 c3a_bot shb_bot 5.451e-17
Cw124 c3a_bot vss 2.91357e-14
Cw125 c3a_top c3b_bot 1.1478e-16
Cw126 c3a_top c3b_top 1.1682e-15
Cw127 c3a_top c4a_bot 9.26e-18
Cw128 c3a_top c4a_top 1.4608e-14
Cw129 c3a_top c4b_bot 7.7e-18
Cw130 c3a_top c4b_top 6.958e-17
Cw131 c3a_top sha_bot 9.62e-18
Cw132 c3a_top sha_top 7.733e-17
Cw133 c3a_top shb_top 6.772e-17
Cw134 c3a_top vss 1.35487e-14
Cw135 c3b_bot c3b_top 1.86089e-15
Cw136 c3b_bot c4a_bot 6.424e-17
Cw137 c3b_bot c4b_bot 1.70554e-14
Cw138 c3b_bot c4b_top 9.42e-18
Cw139 c3b_bot sha_bot 5.702e-17
Cw140 c3b_bot sha_top 7.7e-18
Cw141 c3b_bot shb_bot 6.186e-17
Cw142 c3b_bot shb_top 9.75e-18
Cw143 c3b_bot vss 2.65368e-14
Cw144 c3b_top c4a_top 8.185e-17
Cw145 c3b_top c4b_bot 9.75e-18
Cw146 c3b_top c4b_top 1.49629e-14
Cw147 c3b_top sha_bot 2.01e-18
Cw148 c3b_top sha_top 7.555e-17
Cw149 c3b_top shb_bot 9.42e-18
Cw150 c3b_top shb_top 6.996e-17
Cw151 c3b_top vss 1.11599e-14
Cw152 c4a_bot c4a_top 1.84477e-15
Cw153 c4a_bot c4b_bot 1.20734e-15
Cw154 c4a_bot c4b_top 1.355e-16
Cw155 c4a_bot sha_bot 5.451e-17
Cw156 c4a_bot shb_bot 5.451e-17
Cw157 c4a_bot vss 4.59181e-14
Cw158 c4a_top c4b_bot 1.1478e-16
Cw159 c4a_top c4b_top 1.1481e-15
Cw160 c4a_top sha_top 6.772e-17
Cw161 c4a_top shb_top 6.772e-17
Cw162 c4a_top vss 2.81004e-14
Cw163 c4b_bot c4b_top 1.86089e-15
Cw164 c4b_bot sha_bot 5.451e-17
Cw165 c4b_bot shb_bot 5.451e-17
Cw166 c4b_bot vss 4.35753e-14
Cw167 c4b_top sha_top 6.772e-17
Cw168 c4b_top shb_top 6.772e-17
Cw169 c4b_top vss 2.60763e-14
Cw170 sha_bot sha_top 1.8682e-15
Cw171 sha_bot shb_bot 1.29557e-15
Cw172 sha_bot shb_top 1.7918e-16
Cw173 sha_bot vss 3.5846e-14
Cw174 sha_top shb_bot 1.3007e-16
Cw175 sha_top shb_top 1.21457e-15
Cw176 sha_top vss 1.88017e-14
Cw177 shb_bot shb_top 1.99749e-15
Cw178 shb_bot vss 3.35181e-14
Cw179 shb_top vss 1.67518e-14
.ends furl_cap_array
