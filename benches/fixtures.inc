* awasub bench fixtures: clock source, RF source and the ADC model

* clock from 50 ohm with 100 ps edges, high (track) until delay
* Static benches alter the source's dc value (alter v.xclock.vclk dc = 0 for hold).
.subckt awasub_clock_source clk vss params: fclk=20e6 delay=25n
Vclk clksrc vss PULSE({vdd} 0 {delay} 100p 100p {0.5/fclk - 100p} {1/fclk})
Rclk clksrc clk 50
.ends awasub_clock_source

* RF source: 50 ohm a side, AC coupling and the pad estimate
* padp and padn are the source side of the coupling capacitors, where the reflection is read.
.subckt awasub_rf_port srcp srcn padp padn rfp rfn vss
Rsrcp srcp padp 50
Rsrcn srcn padn 50
Ccoup padp rfp 100p
Ccoun padn rfn 100p
Cpadp rfp vss 200f
Cpadn rfn vss 200f
.ends awasub_rf_port

* the same, DC-coupled, for benches that step the input at vcm
.subckt awasub_rf_port_dc srcp srcn rfp rfn vss
Rsrcp srcp rfp 50
Rsrcn srcn rfn 50
Cpadp rfp vss 200f
Cpadn rfn vss 200f
.ends awasub_rf_port_dc

* ADC input: 200 ohm and 100 fF a side, on the kit's rppd and cap_cmim
.subckt awasub_adc_model outp outn adcp adcn vss
XRADCP outp adcp vss rppd w=1u l=0.72u b=0
XRADCN outn adcn vss rppd w=1u l=0.72u b=0
XCADCP adcp vss cap_cmim w=8.1u l=8.1u
XCADCN adcn vss cap_cmim w=8.1u l=8.1u
.ends awasub_adc_model
