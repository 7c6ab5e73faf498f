* MOS cells for the terminal-limit tests, shaped like the kit's device library
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 as=0 rfmode=0
.include soa_card.lib
.if (rfmode == 0)
    .if (as <= 1e-50)
        Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w=w l=l nf='ng'
    .else
        Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w=w l=l as='as' nf='ng'
    .endif
.else
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp_rf
    + w=w l=l nf='ng'
.endif
.ends

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 rfmode=0
.include soa_card.lib
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w=w l=l nf='ng'
.ends

.subckt cap_cmim plus minus w=1u l=1u
Ccmim plus minus cmim_model w=w l=l
.ends
