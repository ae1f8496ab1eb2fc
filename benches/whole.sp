* awasub whole bench: calibration, then the 4.58 MHz IF at a 20 MHz clock
.param fclk = 20e6 fif = 4.58e6 rf_cycle = 9 fit_cycle = 12 fit_count = 64 max_step = 50p
.include benches/whole_body.inc
.end
