* awasub whole40 bench: calibration, then the 15.42 MHz IF at a 40 MHz clock
* 32 fitted cycles at 40 MHz span 0.8 us, 12 periods of the IF, and keep this bench off the critical path of CI
.param fclk = 40e6 fif = 15.42e6 rf_cycle = 9 fit_cycle = 12 fit_count = 32 max_step = 50p
.include benches/whole_body.inc
.end
