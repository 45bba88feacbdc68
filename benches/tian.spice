* loop gain by tian's method
.control
* from the probe's driving-side voltage and its series current, under voltage injection and then current injection
define tian_loop(voltage_at_v, current_at_v, voltage_at_i, current_at_i) -1 / (1 - 1 / (2 * (current_at_v * voltage_at_i - voltage_at_v * current_at_i) - voltage_at_v - current_at_i))
.endc
