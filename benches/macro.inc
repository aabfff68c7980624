* Virel macro on its board
.include ../spice/virel_core.sp

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* bias current with its source impedance
IBIAS vdda ibias 20u
RIBIAS vdda ibias 10Meg
CIBIAS ibias 0 1p

* analog core
XCORE vdda vddd 0 ibias clk clk_en cal_en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 uut0 uut1 uut2 uut3 uut4 uut5
+ uut6 uut7 uut8 uut9 uut10 uut11 uut12 uut13 uut14 uut15 uut16 uut17 uut18 uut19 uut20 uut21
+ uut22 uut23 uut24 uut25 uut26 uut27 uut28 uut29 uut30 uut31 t0 t1 t2 cmp_clk cmp_out outp outn
+ virel_core

* trim sequencer, co-simulated in Icarus
ASEQIN [clk rst_n cal_start cal_votes cmp_out] [dclk drst_n dcal_start dcal_votes dcmp_out] logic_in
ASEQ [dclk drst_n dcal_start dcal_votes dcmp_out] [duut0 duut1 duut2 duut3 duut4 duut5 duut6
+ duut7 duut8 duut9 duut10 duut11 duut12 duut13 duut14 duut15 duut16 duut17 duut18 duut19 duut20
+ duut21 duut22 duut23 duut24 duut25 duut26 duut27 duut28 duut29 duut30 duut31
+ dcal_en dt0 dt1 dt2 dcmp_clk dclk_en dcal_busy dtable_data dtable_valid dtable_done] sequencer
ASEQOUT [duut0 duut1 duut2 duut3 duut4 duut5 duut6 duut7 duut8 duut9 duut10 duut11 duut12 duut13
+ duut14 duut15 duut16 duut17 duut18 duut19 duut20 duut21 duut22 duut23 duut24 duut25 duut26
+ duut27 duut28 duut29 duut30 duut31 dcal_en dt0 dt1 dt2 dcmp_clk dclk_en dcal_busy dtable_data
+ dtable_valid dtable_done]
+ [uut0_drv uut1_drv uut2_drv uut3_drv uut4_drv uut5_drv uut6_drv uut7_drv uut8_drv uut9_drv
+ uut10_drv uut11_drv uut12_drv uut13_drv uut14_drv uut15_drv uut16_drv uut17_drv uut18_drv
+ uut19_drv uut20_drv uut21_drv uut22_drv uut23_drv uut24_drv uut25_drv uut26_drv uut27_drv
+ uut28_drv uut29_drv uut30_drv uut31_drv cal_en_drv t0_drv t1_drv t2_drv cmp_clk_drv clk_en_drv
+ cal_busy_drv table_data_drv table_valid_drv table_done_drv] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sequencer.vvp"] delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

* output drive of the sequencer's cells
ROuut0 uut0_drv uut0 1k
ROuut1 uut1_drv uut1 1k
ROuut2 uut2_drv uut2 1k
ROuut3 uut3_drv uut3 1k
ROuut4 uut4_drv uut4 1k
ROuut5 uut5_drv uut5 1k
ROuut6 uut6_drv uut6 1k
ROuut7 uut7_drv uut7 1k
ROuut8 uut8_drv uut8 1k
ROuut9 uut9_drv uut9 1k
ROuut10 uut10_drv uut10 1k
ROuut11 uut11_drv uut11 1k
ROuut12 uut12_drv uut12 1k
ROuut13 uut13_drv uut13 1k
ROuut14 uut14_drv uut14 1k
ROuut15 uut15_drv uut15 1k
ROuut16 uut16_drv uut16 1k
ROuut17 uut17_drv uut17 1k
ROuut18 uut18_drv uut18 1k
ROuut19 uut19_drv uut19 1k
ROuut20 uut20_drv uut20 1k
ROuut21 uut21_drv uut21 1k
ROuut22 uut22_drv uut22 1k
ROuut23 uut23_drv uut23 1k
ROuut24 uut24_drv uut24 1k
ROuut25 uut25_drv uut25 1k
ROuut26 uut26_drv uut26 1k
ROuut27 uut27_drv uut27 1k
ROuut28 uut28_drv uut28 1k
ROuut29 uut29_drv uut29 1k
ROuut30 uut30_drv uut30 1k
ROuut31 uut31_drv uut31 1k
ROcal_en cal_en_drv cal_en 1k
ROt0 t0_drv t0 1k
ROt1 t1_drv t1 1k
ROt2 t2_drv t2 1k
ROcmp_clk cmp_clk_drv cmp_clk 1k
ROclk_en clk_en_drv clk_en 1k
ROcal_busy cal_busy_drv cal_busy 1k
ROtable_data table_data_drv table_data 1k
ROtable_valid table_valid_drv table_valid 1k
ROtable_done table_done_drv table_done 1k
CBUSY cal_busy 0 5f
CTDATA table_data 0 5f
CTVALID table_valid 0 5f
CTDONE table_done 0 5f

* output pins
CLOADP outp 0 0.3p
CLOADN outn 0 0.3p
