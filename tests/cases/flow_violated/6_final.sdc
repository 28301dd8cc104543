current_design adamod_dec
create_clock -name CLK -period 781.2500 -waveform {0.0000 390.6250} [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
