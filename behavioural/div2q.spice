.subckt div2q vdd vss ib en ckp ckn i ib_ q qb ck0 ck90 ck180 ck270

* bias pin ends in a diode-like load, as the circuit's does
rbias ib vss 50k

* input comparator
bdifference difference vss v = v(ckp) - v(ckn)
acompare [difference] [clock] compare
.model compare adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)

* i on rising edges, q half an input cycle later
ahalf clock phase0 half
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=5e-12 fall_delay=5e-12)
bopposite opposite vss v = v(ckn) - v(ckp)
acompareb [opposite] [clockb] compare
ahalfb clockb phase90 half
aphase0b phase0 phase0b invert
aphase90b phase90 phase90n invert
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* levels
acmos [phase0 phase90 phase0b phase90n] [ck0 ck90 ck180 ck270] cmos
.model cmos dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
acml [phase0 phase0b phase90 phase90n] [i ib_ q qb] cml
.model cml dac_bridge(out_low={vdd-0.3} out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends div2q
