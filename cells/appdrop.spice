* Appdrop converter: ladder, 31 slices, bias, clock buffer, thermometer bank and encoder
.subckt appdrop vin vrefh vrefl clk cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47
+ trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63
+ trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79
+ trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89 trim90 trim91 trim92 trim93 trim94 trim95
+ trim96 trim97 trim98 trim99 trim100 trim101 trim102 trim103 trim104 trim105 trim106 trim107 trim108 trim109 trim110 trim111
+ trim112 trim113 trim114 trim115 trim116 trim117 trim118 trim119 trim120 trim121 trim122 trim123
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ b4 b3 b2 b1 b0 vdd vss
xladder vrefh vrefl
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ vss ladder
xbias vbias vdd vss bias
xclock clk clk_slices clk_reg vdd vss clock_buffer
xcal cal cal_slices vdd vss cal_buffer

* slice k sits on tap k and takes trim[4k-1:4k-4]
xslice1 vin tap1 clk_slices vbias cal_slices trim0 trim1 trim2 trim3 decision1 vdd vss slice
xslice2 vin tap2 clk_slices vbias cal_slices trim4 trim5 trim6 trim7 decision2 vdd vss slice
xslice3 vin tap3 clk_slices vbias cal_slices trim8 trim9 trim10 trim11 decision3 vdd vss slice
xslice4 vin tap4 clk_slices vbias cal_slices trim12 trim13 trim14 trim15 decision4 vdd vss slice
xslice5 vin tap5 clk_slices vbias cal_slices trim16 trim17 trim18 trim19 decision5 vdd vss slice
xslice6 vin tap6 clk_slices vbias cal_slices trim20 trim21 trim22 trim23 decision6 vdd vss slice
xslice7 vin tap7 clk_slices vbias cal_slices trim24 trim25 trim26 trim27 decision7 vdd vss slice
xslice8 vin tap8 clk_slices vbias cal_slices trim28 trim29 trim30 trim31 decision8 vdd vss slice
xslice9 vin tap9 clk_slices vbias cal_slices trim32 trim33 trim34 trim35 decision9 vdd vss slice
xslice10 vin tap10 clk_slices vbias cal_slices trim36 trim37 trim38 trim39 decision10 vdd vss slice
xslice11 vin tap11 clk_slices vbias cal_slices trim40 trim41 trim42 trim43 decision11 vdd vss slice
xslice12 vin tap12 clk_slices vbias cal_slices trim44 trim45 trim46 trim47 decision12 vdd vss slice
xslice13 vin tap13 clk_slices vbias cal_slices trim48 trim49 trim50 trim51 decision13 vdd vss slice
xslice14 vin tap14 clk_slices vbias cal_slices trim52 trim53 trim54 trim55 decision14 vdd vss slice
xslice15 vin tap15 clk_slices vbias cal_slices trim56 trim57 trim58 trim59 decision15 vdd vss slice
xslice16 vin tap16 clk_slices vbias cal_slices trim60 trim61 trim62 trim63 decision16 vdd vss slice
xslice17 vin tap17 clk_slices vbias cal_slices trim64 trim65 trim66 trim67 decision17 vdd vss slice
xslice18 vin tap18 clk_slices vbias cal_slices trim68 trim69 trim70 trim71 decision18 vdd vss slice
xslice19 vin tap19 clk_slices vbias cal_slices trim72 trim73 trim74 trim75 decision19 vdd vss slice
xslice20 vin tap20 clk_slices vbias cal_slices trim76 trim77 trim78 trim79 decision20 vdd vss slice
xslice21 vin tap21 clk_slices vbias cal_slices trim80 trim81 trim82 trim83 decision21 vdd vss slice
xslice22 vin tap22 clk_slices vbias cal_slices trim84 trim85 trim86 trim87 decision22 vdd vss slice
xslice23 vin tap23 clk_slices vbias cal_slices trim88 trim89 trim90 trim91 decision23 vdd vss slice
xslice24 vin tap24 clk_slices vbias cal_slices trim92 trim93 trim94 trim95 decision24 vdd vss slice
xslice25 vin tap25 clk_slices vbias cal_slices trim96 trim97 trim98 trim99 decision25 vdd vss slice
xslice26 vin tap26 clk_slices vbias cal_slices trim100 trim101 trim102 trim103 decision26 vdd vss slice
xslice27 vin tap27 clk_slices vbias cal_slices trim104 trim105 trim106 trim107 decision27 vdd vss slice
xslice28 vin tap28 clk_slices vbias cal_slices trim108 trim109 trim110 trim111 decision28 vdd vss slice
xslice29 vin tap29 clk_slices vbias cal_slices trim112 trim113 trim114 trim115 decision29 vdd vss slice
xslice30 vin tap30 clk_slices vbias cal_slices trim116 trim117 trim118 trim119 decision30 vdd vss slice
xslice31 vin tap31 clk_slices vbias cal_slices trim120 trim121 trim122 trim123 decision31 vdd vss slice

* t1..t31 leave banked, for the controller
xbank
+ decision1 decision2 decision3 decision4 decision5 decision6 decision7 decision8 decision9 decision10 decision11 decision12 decision13 decision14 decision15 decision16 decision17 decision18 decision19 decision20 decision21 decision22 decision23 decision24 decision25 decision26 decision27 decision28 decision29 decision30 decision31
+ clk_reg
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vdd vss bank
xencoder
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ clk_reg b4 b3 b2 b1 b0 vdd vss encoder

* wire estimates at 0.2 fF/um: input bus, clock and cal spines 530 um, 20 um a tap, 500 um of vbias,
* 300 um of clk_reg to the bank and the register
cbus vin vss 106f
cspine clk_slices vss 106f
creg clk_reg vss 60f
ccal cal_slices vss 106f
cvbias vbias vss 100f
ctap1 tap1 vss 4f
ctap2 tap2 vss 4f
ctap3 tap3 vss 4f
ctap4 tap4 vss 4f
ctap5 tap5 vss 4f
ctap6 tap6 vss 4f
ctap7 tap7 vss 4f
ctap8 tap8 vss 4f
ctap9 tap9 vss 4f
ctap10 tap10 vss 4f
ctap11 tap11 vss 4f
ctap12 tap12 vss 4f
ctap13 tap13 vss 4f
ctap14 tap14 vss 4f
ctap15 tap15 vss 4f
ctap16 tap16 vss 4f
ctap17 tap17 vss 4f
ctap18 tap18 vss 4f
ctap19 tap19 vss 4f
ctap20 tap20 vss 4f
ctap21 tap21 vss 4f
ctap22 tap22 vss 4f
ctap23 tap23 vss 4f
ctap24 tap24 vss 4f
ctap25 tap25 vss 4f
ctap26 tap26 vss 4f
ctap27 tap27 vss 4f
ctap28 tap28 vss 4f
ctap29 tap29 vss 4f
ctap30 tap30 vss 4f
ctap31 tap31 vss 4f
.ends appdrop
