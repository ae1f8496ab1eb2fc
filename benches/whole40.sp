* awasub whole40 bench: calibration, then the 15.42 MHz IF at a 40 MHz clock
.param fclk = 40e6 fif = 15.42e6 rf_cycle = 9 fit_cycle = 12 fit_count = 64
.include benches/whole_body.inc
.end
