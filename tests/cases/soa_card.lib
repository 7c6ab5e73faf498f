* model card for the terminal-limit tests, shaped like the kit's
.model sg13g2_lv_nmos_psp psp103va type = +1
+ level = 103.60 tr = 27.0
+ SWSOA = 'SWSOA'
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6

.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ level = 103.60 tr = 27.0
+ VGS_MAX = 1.5 VGD_MAX = 1.5 VGB_MAX = 1.5
+ VDS_MAX = 1.5 VDB_MAX = 1.5 VSB_MAX = 1.5

.model sg13g2_lv_pmos_psp psp103va type = -1
+ level = 103.60 tr = 27.0
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
