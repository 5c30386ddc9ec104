* binary count, one code each dwell after the lead
* each source repeats from t=edge with a period of twice its half period
vcode0 code0_in 0 pwl(0 0 {edge} 0 {dwell} 0 {dwell+edge} {vdd} {2*dwell} {vdd} {2*dwell+edge} 0)
+ r={edge} td={lead-dwell}
vcode1 code1_in 0 pwl(0 0 {edge} 0 {2*dwell} 0 {2*dwell+edge} {vdd} {4*dwell} {vdd} {4*dwell+edge} 0)
+ r={edge} td={lead-dwell}
vcode2 code2_in 0 pwl(0 0 {edge} 0 {4*dwell} 0 {4*dwell+edge} {vdd} {8*dwell} {vdd} {8*dwell+edge} 0)
+ r={edge} td={lead-dwell}
vcode3 code3_in 0 pwl(0 0 {edge} 0 {8*dwell} 0 {8*dwell+edge} {vdd} {16*dwell} {vdd} {16*dwell+edge} 0)
+ r={edge} td={lead-dwell}
vcode4 code4_in 0 pwl(0 0 {edge} 0 {16*dwell} 0 {16*dwell+edge} {vdd} {32*dwell} {vdd} {32*dwell+edge} 0)
+ r={edge} td={lead-dwell}
xdrive vdd 0 vdd 0 0 0 code4_in code3_in code2_in code1_in code0_in
+ active done cal_error cmp_en code4 code3 code2 code1 code0 vq_logic_drive
