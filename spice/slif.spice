* SLIF converter, analog top level

* The encoder (rtl/encoder.sv) takes CMP0..CMP15, C24, C40, W, CLO and CHI on DCLK; in the
* transistor benches it runs beside this cell through d_cosim.
.subckt slif VINP VINN REFT IREF CLKP CLKN CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CMP7 CMP8 CMP9 CMP10 CMP11 CMP12 CMP13 CMP14 CMP15 C24 C40 W CLO CHI DCLK AVDD DVDD VSS

* bias lines
xbias IREF REFT vbh vbh vbl vbl vcas AVDD VSS bias

* ladder and gain stages
xcore VINP VINN REFT lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n g7p g7n g8p g8n g9p g9n g10p g10n g11p g11n g12p g12n g13p g13n g14p g14n g15p g15n vbl vbh vcas AVDD VSS input_core

* folders FA..FD, each on every fourth gain stage
xfa g0p g0n g4p g4n g8p g8n g12p g12n fap fan vcas vbh AVDD VSS folder
xfb g1p g1n g5p g5n g9p g9n g13p g13n fbp fbn vcas vbh AVDD VSS folder
xfc g2p g2n g6p g6n g10p g10n g14p g14n fcp fcn vcas vbh AVDD VSS folder
xfd g3p g3n g7p g7n g11p g11n g15p g15n fdp fdn vcas vbh AVDD VSS folder

* interpolation ring in the order FA+, FB+, FC+, FD+, FA-, FB-, FC-, FD-
xring fap fbp fcp fdp fan fbn fcn fdn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 VSS interp_ring

* coarse channel
xcoarse VINP VINN REFT lt2 lt6 lt10 lt14 lt16 c24p c24n c40p c40n wp wn lop lon hip hin vbl vbh vcas AVDD VSS coarse

* clock
xclock CLKP CLKN ckp ckn DCLK AVDD DVDD vbh VSS clock_buffer

* fine comparators
* Comparator j reads fine signal j - 1 (ring tap j - 1 against tap j + 15), and
* comparator 0 reads the complement of fine signal 15.
xcmp0 t31 t15 ckp ckn CMP0 AVDD DVDD vbh VSS comparator
xcmp1 t0 t16 ckp ckn CMP1 AVDD DVDD vbh VSS comparator
xcmp2 t1 t17 ckp ckn CMP2 AVDD DVDD vbh VSS comparator
xcmp3 t2 t18 ckp ckn CMP3 AVDD DVDD vbh VSS comparator
xcmp4 t3 t19 ckp ckn CMP4 AVDD DVDD vbh VSS comparator
xcmp5 t4 t20 ckp ckn CMP5 AVDD DVDD vbh VSS comparator
xcmp6 t5 t21 ckp ckn CMP6 AVDD DVDD vbh VSS comparator
xcmp7 t6 t22 ckp ckn CMP7 AVDD DVDD vbh VSS comparator
xcmp8 t7 t23 ckp ckn CMP8 AVDD DVDD vbh VSS comparator
xcmp9 t8 t24 ckp ckn CMP9 AVDD DVDD vbh VSS comparator
xcmp10 t9 t25 ckp ckn CMP10 AVDD DVDD vbh VSS comparator
xcmp11 t10 t26 ckp ckn CMP11 AVDD DVDD vbh VSS comparator
xcmp12 t11 t27 ckp ckn CMP12 AVDD DVDD vbh VSS comparator
xcmp13 t12 t28 ckp ckn CMP13 AVDD DVDD vbh VSS comparator
xcmp14 t13 t29 ckp ckn CMP14 AVDD DVDD vbh VSS comparator
xcmp15 t14 t30 ckp ckn CMP15 AVDD DVDD vbh VSS comparator

* coarse comparators
xcmp24 c24p c24n ckp ckn C24 AVDD DVDD vbh VSS comparator
xcmp40 c40p c40n ckp ckn C40 AVDD DVDD vbh VSS comparator
xcmpw wp wn ckp ckn W AVDD DVDD vbh VSS comparator

* overrange comparators, high above -400 mV (CLO) and above +400 mV (CHI)
xcmplo lop lon ckp ckn CLO AVDD DVDD vbh VSS comparator
xcmphi hip hin ckp ckn CHI AVDD DVDD vbh VSS comparator
.ends slif
