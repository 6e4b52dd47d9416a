.subckt minab VDD VSS VSSO VDDD VIN REF OUT IREF CLK EN DONE CODE4 CODE3 CODE2 CODE1 CODE0 PD

xanalog VDD VSS VSSO VDDD VIN REF OUT IREF D4 D3 D2 D1 D0 DONEDRIVE CMP READY PD minab_analog

* trim logic
* list d_cosim's vectors most significant bit first, which is how it maps them onto in[3:0] and out[5:0]
* give the digital nets names of their own, since ngspice joins them to an analog net of the same name
* give the input bridge one threshold, because a band between two passes an unknown level that Icarus reads as a second clock edge
.model minab_logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model minab_logic_out dac_bridge out_low=0 out_high={vddd} t_rise=0.1n t_fall=0.1n
abridge_in [CMP READY EN CLK] [logic_compare logic_ready logic_enable logic_clock] minab_logic_in
alogic [logic_compare logic_ready logic_enable logic_clock] [logic_done logic_code4 logic_code3 logic_code2 logic_code1 logic_code0] minab_trim_logic
abridge_out [logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_done] [Q0 Q1 Q2 Q3 Q4 QDONE] minab_logic_out

* output drivers
* buf_2 drives a level shifter and a pin buffer, buf_1 keeps the pin load off the trim code
xdrive0 D0 Q0 VDDD VSS sg13g2_buf_2
xdrive1 D1 Q1 VDDD VSS sg13g2_buf_2
xdrive2 D2 Q2 VDDD VSS sg13g2_buf_2
xdrive3 D3 Q3 VDDD VSS sg13g2_buf_2
xdrive4 D4 Q4 VDDD VSS sg13g2_buf_2
xpin0 CODE0 D0 VDDD VSS sg13g2_buf_1
xpin1 CODE1 D1 VDDD VSS sg13g2_buf_1
xpin2 CODE2 D2 VDDD VSS sg13g2_buf_1
xpin3 CODE3 D3 VDDD VSS sg13g2_buf_1
xpin4 CODE4 D4 VDDD VSS sg13g2_buf_1
xdrivedone DONEDRIVE QDONE VDDD VSS sg13g2_buf_2
xpindone DONE DONEDRIVE VDDD VSS sg13g2_buf_1

.ends minab
