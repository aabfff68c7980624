* Virel analog core

.subckt virel_core vdda vddd vss ibias clk clk_en cal_en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 uut0 uut1 uut2
+ uut3 uut4 uut5 uut6 uut7 uut8 uut9 uut10 uut11 uut12 uut13 uut14 uut15 uut16 uut17 uut18 uut19
+ uut20 uut21 uut22 uut23 uut24 uut25 uut26 uut27 uut28 uut29 uut30 uut31 t0 t1 t2 cmp_clk
+ cmp_out outp outn

* bias and unit array
XBIAS vdda vss ibias vbn vbc itrim ipre pgate bias_mirror
XARRAY vdda vss vbn vbc outp outn cal ref gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12
+ gp13 gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20
+ gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gc0 gc1 gc2 gc3 gc4 gc5 gc6 gc7 gc8 gc9
+ gc10 gc11 gc12 gc13 gc14 gc15 gc16 gc17 gc18 gc19 gc20 gc21 gc22 gc23 gc24 gc25 gc26 gc27 gc28
+ gc29 gc30 gc31 gpr gnr gcr unit_array
XLOAD vdda vss outp outn output_load

* switch drivers
XDRIVER vdda vddd vss clk clk_en cal_en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17
+ d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 uut0 uut1 uut2 uut3 uut4 uut5 uut6
+ uut7 uut8 uut9 uut10 uut11 uut12 uut13 uut14 uut15 uut16 uut17 uut18 uut19 uut20 uut21 uut22
+ uut23 uut24 uut25 uut26 uut27 uut28 uut29 uut30 uut31 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9
+ gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28
+ gp29 gp30 gp31 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17
+ gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gc0 gc1 gc2 gc3 gc4 gc5
+ gc6 gc7 gc8 gc9 gc10 gc11 gc12 gc13 gc14 gc15 gc16 gc17 gc18 gc19 gc20 gc21 gc22 gc23 gc24
+ gc25 gc26 gc27 gc28 gc29 gc30 gc31 gpr gnr gcr pgate switch_driver

* trim and comparison
XTRIM vdda vss itrim cal_en t0 t1 t2 cal ref trim_dac
XPRE vdda vss ipre cal_en cal ref pre_p pre_n preamp
XLATCH vddd vss cmp_clk pre_p pre_n cmp_out strongarm

* estimated wire loads between blocks
CWPREP pre_p vss 3f
CWPREN pre_n vss 3f
CWITRIM itrim vss 10f
CWIPRE ipre vss 10f
CWCMP cmp_out vss 10f
.ends virel_core
