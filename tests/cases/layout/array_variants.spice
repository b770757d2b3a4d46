* array_variants.spice    small capacitor arrays for the generator's bad and limit cases

.subckt array_small p_top p_bot q_top q_bot vss
XCP_0 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCP_1 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_2 q_top q_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_3 q_top q_bot cap_cmim w=9.075u l=9.075u m=1
XCD0 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD1 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD2 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD3 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD4 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD5 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD6 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD7 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD8 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD9 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD10 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD11 vss vss cap_cmim w=9.075u l=9.075u m=1
.ends

.subckt array_odd p_top p_bot q_top q_bot vss
XCP_0 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCP_1 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCP_2 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_3 q_top q_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_4 q_top q_bot cap_cmim w=9.075u l=9.075u m=1
XCD0 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD1 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD2 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD3 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD4 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD5 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD6 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD7 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD8 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD9 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD10 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD11 vss vss cap_cmim w=9.075u l=9.075u m=1
.ends

.subckt array_unequal p_top p_bot q_top q_bot vss
XCP_0 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCP_1 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_2 q_top q_bot cap_cmim w=9.0u l=9.0u m=1
XCQ_3 q_top q_bot cap_cmim w=9.0u l=9.0u m=1
XCD0 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD1 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD2 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD3 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD4 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD5 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD6 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD7 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD8 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD9 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD10 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD11 vss vss cap_cmim w=9.075u l=9.075u m=1
.ends

.subckt array_tiny p_top p_bot q_top q_bot vss
XCP_0 p_top p_bot cap_cmim w=1.13u l=1.13u m=1
XCP_1 p_top p_bot cap_cmim w=1.13u l=1.13u m=1
XCQ_2 q_top q_bot cap_cmim w=1.13u l=1.13u m=1
XCQ_3 q_top q_bot cap_cmim w=1.13u l=1.13u m=1
XCD0 vss vss cap_cmim w=1.13u l=1.13u m=1
XCD1 vss vss cap_cmim w=1.13u l=1.13u m=1
XCD2 vss vss cap_cmim w=1.13u l=1.13u m=1
XCD3 vss vss cap_cmim w=1.13u l=1.13u m=1
XCD4 vss vss cap_cmim w=1.13u l=1.13u m=1
XCD5 vss vss cap_cmim w=1.13u l=1.13u m=1
XCD6 vss vss cap_cmim w=1.13u l=1.13u m=1
XCD7 vss vss cap_cmim w=1.13u l=1.13u m=1
XCD8 vss vss cap_cmim w=1.13u l=1.13u m=1
XCD9 vss vss cap_cmim w=1.13u l=1.13u m=1
XCD10 vss vss cap_cmim w=1.13u l=1.13u m=1
XCD11 vss vss cap_cmim w=1.13u l=1.13u m=1
.ends

.subckt array_kit_minimum p_top p_bot q_top q_bot vss
XCP_0 p_top p_bot cap_cmim w=1.14u l=1.14u m=1
XCP_1 p_top p_bot cap_cmim w=1.14u l=1.14u m=1
XCQ_2 q_top q_bot cap_cmim w=1.14u l=1.14u m=1
XCQ_3 q_top q_bot cap_cmim w=1.14u l=1.14u m=1
XCD0 vss vss cap_cmim w=1.14u l=1.14u m=1
XCD1 vss vss cap_cmim w=1.14u l=1.14u m=1
XCD2 vss vss cap_cmim w=1.14u l=1.14u m=1
XCD3 vss vss cap_cmim w=1.14u l=1.14u m=1
XCD4 vss vss cap_cmim w=1.14u l=1.14u m=1
XCD5 vss vss cap_cmim w=1.14u l=1.14u m=1
XCD6 vss vss cap_cmim w=1.14u l=1.14u m=1
XCD7 vss vss cap_cmim w=1.14u l=1.14u m=1
XCD8 vss vss cap_cmim w=1.14u l=1.14u m=1
XCD9 vss vss cap_cmim w=1.14u l=1.14u m=1
XCD10 vss vss cap_cmim w=1.14u l=1.14u m=1
XCD11 vss vss cap_cmim w=1.14u l=1.14u m=1
.ends

.subckt array_dummies p_top p_bot q_top q_bot vss
XCP_0 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCP_1 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_2 q_top q_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_3 q_top q_bot cap_cmim w=9.075u l=9.075u m=1
XCD0 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD1 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD2 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD3 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD4 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD5 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD6 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD7 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD8 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD9 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD10 vss vss cap_cmim w=9.075u l=9.075u m=1
.ends

.subckt array_even p_top p_bot q_top q_bot vss
XCP_0 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCP_1 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCP_2 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCP_3 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_4 q_top q_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_5 q_top q_bot cap_cmim w=9.075u l=9.075u m=1
XCD0 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD1 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD2 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD3 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD4 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD5 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD6 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD7 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD8 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD9 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD10 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD11 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD12 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD13 vss vss cap_cmim w=9.075u l=9.075u m=1
.ends

.subckt array_three_rows p_top p_bot q_top q_bot vss
XCP_0 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCP_1 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCP_2 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCP_3 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_4 q_top q_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_5 q_top q_bot cap_cmim w=9.075u l=9.075u m=1
XCD0 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD1 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD2 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD3 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD4 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD5 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD6 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD7 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD8 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD9 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD10 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD11 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD12 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD13 vss vss cap_cmim w=9.075u l=9.075u m=1
.ends

.subckt array_dummy_size p_top p_bot q_top q_bot vss
XCP_0 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCP_1 p_top p_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_2 q_top q_bot cap_cmim w=9.075u l=9.075u m=1
XCQ_3 q_top q_bot cap_cmim w=9.075u l=9.075u m=1
XCD0 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD1 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD2 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD3 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD4 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD5 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD6 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD7 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD8 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD9 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD10 vss vss cap_cmim w=9.075u l=9.075u m=1
XCD11 vss vss cap_cmim w=9.0u l=9.0u m=1
.ends
