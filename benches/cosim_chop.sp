Tick-Bridge global-chop sequencer co-simulated with the front end, two pairs near full scale, aggressor on
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge

* OUT - VREF near +0.45 V with CHOP low and -0.45 V with it high. the fixture's sampling switches
* track throughout as the adc's load, because their hold step would otherwise enter the codes and
* the voltage on the capacitors at adc_start would not be the one converted
.param ripple=10m imb={0.45/32/vdd} ck0=1 cktd=1 pd=0 tpd=1 chop=0 tchop=1
.param vlogic=1.8 fclock={32*fripple} lsb={1.8/65536}

* clock of 32 cycles a ripple period, from the aggressor's own time origin. start is taken on
* the edge at 375 ns, so every adc_start and CHOP edge falls 0.5 us past a whole microsecond,
* midway between the aggressor's edges at 0.25 and 0.75 us
Vclock CLOCK 0 pulse(0 {vlogic} 0 1n 1n {0.5/fclock-1n} {1/fclock})
Vreset RESET 0 pwl(0 0 110n 0 111n {vlogic})
Vstart START 0 pwl(0 0 360n 0 361n {vlogic} 1u {vlogic} 1.001u 0)
Alogic [CLOCK RESET START] [clk_d rst_d start_d] logic_in

* the bridges' default thresholds of 1 and 2 V would leave a 1.8 V level unknown, so both sit at
* half the logic level. the default delays of 1 ns stay, far below the 31.25 ns cycle
.model logic_in adc_bridge(in_low={vlogic/2} in_high={vlogic/2})

* sequencer
Asequencer [clk_d rst_d start_d valid_d
+ data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d]
+ [pd_d chop_d strobe_d done_d error_d
+ result25_d result24_d result23_d result22_d result21_d result20_d result19_d result18_d result17_d
+ result16_d result15_d result14_d result13_d result12_d result11_d result10_d result9_d result8_d
+ result7_d result6_d result5_d result4_d result3_d result2_d result1_d result0_d
+ offset25_d offset24_d offset23_d offset22_d offset21_d offset20_d offset19_d offset18_d offset17_d
+ offset16_d offset15_d offset14_d offset13_d offset12_d offset11_d offset10_d offset9_d offset8_d
+ offset7_d offset6_d offset5_d offset4_d offset3_d offset2_d offset1_d offset0_d] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/chopseq_cosim.so"

* PD and CHOP pins. the fixture's own sources of both stay at 0 V, and each bridge output drives
* its pin as a current of v/1k into the fixture's 1 kOhm to that source. this is the Norton form
* of the bridge in series with the resistor
Apins [pd_d chop_d] [PD_DRIVE CHOP_DRIVE] logic_pin
.model logic_pin dac_bridge(out_low=0 out_high={vlogic} t_rise=1n t_fall=1n)
Gpd 0 PD PD_DRIVE 0 {1/1k}
Gchop 0 CHOP CHOP_DRIVE 0 {1/1k}

* adc sample and hold. the first hold opens as ADC_START rises through 0.5 V, and the second
* copies it while ADC_START is above 0.8 V and keeps it until the next conversion, so the two
* never conduct together
Etrack TRACK 0 ADCO ADCR 1
Strack TRACK HELD 0 ADC_START track_switch
Chold HELD 0 1p
Ecopy COPY 0 HELD 0 1
Scopy COPY CODEIN ADC_START 0 copy_switch
Ccode CODEIN 0 1p
.model track_switch sw(vt=-0.5 ron=1 roff=1e12)
.model copy_switch sw(vt=0.8 ron=1 roff=1e12)

* 16-bit two's complement code of the held voltage, rounded to the nearest code
.func code(x) {max(-32768, min(32767, floor(x/lsb + 0.5)))}
.func unsigned(x) {code(x) + 65536*(code(x) < 0)}
.func bit(x, weight) {floor(unsigned(x)/weight) - 2*floor(unsigned(x)/(2*weight))}
Bcode0 CODE0 0 v=vlogic*bit(v(codein), 1)
Bcode1 CODE1 0 v=vlogic*bit(v(codein), 2)
Bcode2 CODE2 0 v=vlogic*bit(v(codein), 4)
Bcode3 CODE3 0 v=vlogic*bit(v(codein), 8)
Bcode4 CODE4 0 v=vlogic*bit(v(codein), 16)
Bcode5 CODE5 0 v=vlogic*bit(v(codein), 32)
Bcode6 CODE6 0 v=vlogic*bit(v(codein), 64)
Bcode7 CODE7 0 v=vlogic*bit(v(codein), 128)
Bcode8 CODE8 0 v=vlogic*bit(v(codein), 256)
Bcode9 CODE9 0 v=vlogic*bit(v(codein), 512)
Bcode10 CODE10 0 v=vlogic*bit(v(codein), 1024)
Bcode11 CODE11 0 v=vlogic*bit(v(codein), 2048)
Bcode12 CODE12 0 v=vlogic*bit(v(codein), 4096)
Bcode13 CODE13 0 v=vlogic*bit(v(codein), 8192)
Bcode14 CODE14 0 v=vlogic*bit(v(codein), 16384)
Bcode15 CODE15 0 v=vlogic*bit(v(codein), 32768)
Acode [CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ [code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] logic_in

* code register, loaded two cycles after adc_start. the copy passes through some twenty codes
* within a nanosecond as it settles, and d_cosim lost some of those bit events when it took the
* codes directly, so the sequencer summed a code that the adc never gave
Adata0 code0_d latency2_d null null data0_d null latency
Adata1 code1_d latency2_d null null data1_d null latency
Adata2 code2_d latency2_d null null data2_d null latency
Adata3 code3_d latency2_d null null data3_d null latency
Adata4 code4_d latency2_d null null data4_d null latency
Adata5 code5_d latency2_d null null data5_d null latency
Adata6 code6_d latency2_d null null data6_d null latency
Adata7 code7_d latency2_d null null data7_d null latency
Adata8 code8_d latency2_d null null data8_d null latency
Adata9 code9_d latency2_d null null data9_d null latency
Adata10 code10_d latency2_d null null data10_d null latency
Adata11 code11_d latency2_d null null data11_d null latency
Adata12 code12_d latency2_d null null data12_d null latency
Adata13 code13_d latency2_d null null data13_d null latency
Adata14 code14_d latency2_d null null data14_d null latency
Adata15 code15_d latency2_d null null data15_d null latency

* adc_valid four cycles after adc_start
Alatency1 strobe_d clk_d null null latency1_d null latency
Alatency2 latency1_d clk_d null null latency2_d null latency
Alatency3 latency2_d clk_d null null latency3_d null latency
Alatency4 latency3_d clk_d null null valid_d null latency
.model latency d_dff

* levels of 0 and 1 V for the post
Alevels [strobe_d valid_d done_d error_d
+ data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ result25_d result24_d result23_d result22_d result21_d result20_d result19_d result18_d result17_d
+ result16_d result15_d result14_d result13_d result12_d result11_d result10_d result9_d result8_d
+ result7_d result6_d result5_d result4_d result3_d result2_d result1_d result0_d
+ offset25_d offset24_d offset23_d offset22_d offset21_d offset20_d offset19_d offset18_d offset17_d
+ offset16_d offset15_d offset14_d offset13_d offset12_d offset11_d offset10_d offset9_d offset8_d
+ offset7_d offset6_d offset5_d offset4_d offset3_d offset2_d offset1_d offset0_d]
+ [ADC_START ADC_VALID DONE ERROR
+ DATA15 DATA14 DATA13 DATA12 DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0
+ RESULT25 RESULT24 RESULT23 RESULT22 RESULT21 RESULT20 RESULT19 RESULT18 RESULT17 RESULT16 RESULT15
+ RESULT14 RESULT13 RESULT12 RESULT11 RESULT10 RESULT9 RESULT8 RESULT7 RESULT6 RESULT5 RESULT4 RESULT3
+ RESULT2 RESULT1 RESULT0
+ OFFSET25 OFFSET24 OFFSET23 OFFSET22 OFFSET21 OFFSET20 OFFSET19 OFFSET18 OFFSET17 OFFSET16 OFFSET15
+ OFFSET14 OFFSET13 OFFSET12 OFFSET11 OFFSET10 OFFSET9 OFFSET8 OFFSET7 OFFSET6 OFFSET5 OFFSET4 OFFSET3
+ OFFSET2 OFFSET1 OFFSET0] logic_level
.model logic_level dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

* gear integration, as in the chop benches, where the trapezoidal rule rang after switch edges
.options method=gear

.control
save v(adco) v(adcr) v(inp) v(inn) v(vdd) v(pd) v(chop) v(adc_start) v(adc_valid) v(done) v(error)
+ v(data15) v(data14) v(data13) v(data12) v(data11) v(data10) v(data9) v(data8)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(result25) v(result24) v(result23) v(result22) v(result21) v(result20) v(result19) v(result18)
+ v(result17) v(result16) v(result15) v(result14) v(result13) v(result12) v(result11) v(result10)
+ v(result9) v(result8) v(result7) v(result6) v(result5) v(result4) v(result3) v(result2)
+ v(result1) v(result0)
+ v(offset25) v(offset24) v(offset23) v(offset22) v(offset21) v(offset20) v(offset19) v(offset18)
+ v(offset17) v(offset16) v(offset15) v(offset14) v(offset13) v(offset12) v(offset11) v(offset10)
+ v(offset9) v(offset8) v(offset7) v(offset6) v(offset5) v(offset4) v(offset3) v(offset2)
+ v(offset1) v(offset0)
tran 5n 84.6u
write cosim_chop.raw
.endc
.end
