* Dither controller cell

.subckt ctrl clk en step32 dither_en src0 src1 src2 snk0 snk1 snk2 tick vdd vss

* Load the compiled controller
* make ctrl writes this .model line with the absolute path of build/ctrl/ctrl_cosim.vvp, because
* a d_cosim string expands no environment variable and every run starts in its own folder. The
* include is relative to this file, which is how both ngspice and signoff resolve it. ngspice
* lowercases .model strings, so the checkout path must have no capitals (make ctrl checks it).
.include ../build/ctrl/ctrl_model.sp

* Set the bridge levels from the corner supply
* adc_bridge has only a delay and dac_bridge only edge times, so each sets the ones it has.
.model ctrl_sample adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
+ rise_delay=100p fall_delay=100p
.model ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p

* Sample the inputs
asample [%vd(clk vss) %vd(en vss) %vd(step32 vss) %vd(dither_en vss)]
+ [clk_d en_d step32_d dither_en_d] ctrl_sample

* Run the logic
acore [dither_en_d step32_d en_d clk_d]
+ [tick_d snk2_d snk1_d snk0_d src2_d src1_d src0_d] ctrl_vvp

* Drive the outputs
adrive [src0_d src1_d src2_d snk0_d snk1_d snk2_d tick_d]
+ [src0_a src1_a src2_a snk0_a snk1_a snk2_a tick_a] ctrl_drive

* Buffer every output with a kit cell
xsrc0 src0 src0_a vdd vss sg13g2_buf_2
xsrc1 src1 src1_a vdd vss sg13g2_buf_2
xsrc2 src2 src2_a vdd vss sg13g2_buf_2
xsnk0 snk0 snk0_a vdd vss sg13g2_buf_2
xsnk1 snk1 snk1_a vdd vss sg13g2_buf_2
xsnk2 snk2 snk2_a vdd vss sg13g2_buf_2
xtick tick tick_a vdd vss sg13g2_buf_2

.ends ctrl
