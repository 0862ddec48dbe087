* cells for the area estimate
.subckt bdc_top a b
xgen a b bdc_vdacgen
xblock1 a b block
xblock2 a b block
xbuf a b a b sg13g2_buf_1
.ends bdc_top

.subckt bdc_vdacgen a b
xcap a b cap_cmim w=10u l=10u
xswitch a b b b sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p
+ ps=4u pd=4u
cwire a b 10f
.ends bdc_vdacgen

.subckt block a b
xcap a b cap_cmim w=5u l=5u
xres a b
+ b rppd w=1u l=2u
.ends block
