* Loop logic in d_cosim with early held high

* Presets are integ 1344 (10.5 units) and coarse 357

vdd vdd 0 1.8

* Clock, reset and early through a source resistance
vclock clock_source 0 pulse(0 1.8 2n 30p 30p 4.97n 10n)
rclock clock_source ckv32 300
cclock ckv32 0 5f
vreset reset_source 0 pwl(0 0 36n 0 36.03n 1.8)
rreset reset_source rst_n 300
creset rst_n 0 5f
rearly vdd early 300
cearly early 0 5f

* Into the logic
ainputs [ckv32 rst_n early vdd 0] [clock_bit reset_bit early_bit logic_high logic_low] to_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p)

* d_cosim takes and gives each vector most significant bit first, so ckv32
* (in_bits[0]) is the last input and the complement of f_sel[0] the last output.
* The first input, start_fine, is low, and the first output is the gear.
acosim [logic_low logic_high logic_low logic_high logic_low logic_high logic_low logic_low logic_low
+ logic_low logic_low logic_low
+ logic_high logic_low logic_high logic_high logic_low logic_low logic_high logic_low logic_high
+ early_bit reset_bit clock_bit]
+ [gear_bit coarse_bit8 coarse_bit7 coarse_bit6 coarse_bit5 coarse_bit4 coarse_bit3 coarse_bit2 coarse_bit1 coarse_bit0
+ fine_bit15 fine_bit14 fine_bit13 fine_bit12 fine_bit11 fine_bit10 fine_bit9 fine_bit8
+ fine_bit7 fine_bit6 fine_bit5 fine_bit4 fine_bit3 fine_bit2 fine_bit1 fine_bit0] loop_logic
.model loop_logic d_cosim(simulation="./txpll_cosim.so" delay=1.5n)

* Out to the bank inverters
aoutputs [coarse_bit8 coarse_bit7 coarse_bit6 coarse_bit5 coarse_bit4 coarse_bit3 coarse_bit2 coarse_bit1 coarse_bit0
+ fine_bit15 fine_bit14 fine_bit13 fine_bit12 fine_bit11 fine_bit10 fine_bit9 fine_bit8
+ fine_bit7 fine_bit6 fine_bit5 fine_bit4 fine_bit3 fine_bit2 fine_bit1 fine_bit0]
+ [coarse_n8 coarse_n7 coarse_n6 coarse_n5 coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fine_n15 fine_n14 fine_n13 fine_n12 fine_n11 fine_n10 fine_n9 fine_n8
+ fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0] to_banks
.model to_banks dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
agear [gear_bit] [fine_gear] to_banks

.control
set num_threads=1
tran 20p 602n 0 20p
wrdata cosim_smoke.txt v(ckv32) v(coarse_n8) v(coarse_n7) v(coarse_n6) v(coarse_n5) v(coarse_n4) v(coarse_n3) v(coarse_n2) v(coarse_n1) v(coarse_n0) v(fine_n15) v(fine_n14) v(fine_n13) v(fine_n12) v(fine_n11) v(fine_n10) v(fine_n9) v(fine_n8) v(fine_n7) v(fine_n6) v(fine_n5) v(fine_n4) v(fine_n3) v(fine_n2) v(fine_n1) v(fine_n0) v(fine_gear)
.endc
.end
