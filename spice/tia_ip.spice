* The TIA front end with its self-test sequencer
* The deck includes tia_afe (the schematic or the extraction) beside this file.
* The sequencer runs as Verilator code through d_cosim, so this level is
* XSPICE and only the analog top below it is transistors.
.subckt tia_ip vdd vss in out clk iref thr_com thr_lo thr_hi test_en cf0 cf1 cf2 cf3 dc_en pass
XAFE vdd vss in in out iref thr_com thr_lo thr_hi cf0 cf1 cf2 cf3 sample inject sel_lo sel_hi strobe comp
+ dc_en test_en in dcc_gate dcc_gate tia_afe
XSEQ vss clk test_en comp pass strobe sel_hi sel_lo inject sample tia_seq_io
CPINDC dc_en vss 5f
CPINCLK clk vss 5f
CPINTEST test_en vss 5f
.ends tia_ip

* The sequencer with its bridges, apart so that a bench can place it beside a
* metered analog top.
.subckt tia_seq_io vss clk test_en comp pass strobe sel_hi sel_lo inject sample

* logic inputs
ABRIDGEIN [comp test_en clk] [comp_d test_en_d clk_d] seq_adc

* sequencer, din = {comp, test_en, clk}, dout = {pass, strobe, sel_hi, sel_lo, inject, sample}
ASEQ [comp_d test_en_d clk_d] [pass_d strobe_d sel_hi_d sel_lo_d inject_d sample_d] seq_model

* logic outputs into the analog blocks' own inverters
ABRIDGEOUT [pass_d strobe_d sel_hi_d sel_lo_d inject_d sample_d] [pass strobe sel_hi sel_lo inject sample] seq_dac
.ends tia_seq_io

.model seq_model d_cosim simulation="$ROOT/build/cosim/tia_seq_cosim.so" delay=100p
.model seq_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
