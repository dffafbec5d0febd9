.subckt div16 vdd vss clk rstn fb
* rstn low stops the count, so no edge reaches fb before the release
bclock clock_in vss v = (v(rstn) > v(vdd)/2) * (v(clk) - v(vdd)/2) - (v(rstn) <= v(vdd)/2) * 0.5
acompare [clock_in] [clock] compare
.model compare adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
adivide clock divided divide
.model divide d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=30e-12 fall_delay=30e-12)
aout [divided] [fb] cmos
.model cmos dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
.ends div16
