* point {job}: {title}
option temp={temp}
{loads}
* clear released, then a rising and a falling output edge, with the data {lead} s ahead of each clock edge
{levels_near}
tran {step} {end} 0 {max_step}
meas tran delay_rise trig v({clock}) val={clock_level} rise=1 targ v({pin}) val={output_rise} rise=1
meas tran slew_rise trig v({pin}) val={rise_from} rise=1 targ v({pin}) val={rise_to} rise=1
meas tran low_before find v({pin}) at={first_edge}
meas tran high_before find v({pin}) at={second_edge}
meas tran delay_fall trig v({clock}) val={clock_level} rise=2 targ v({pin}) val={output_fall} fall=1
meas tran slew_fall trig v({pin}) val={fall_from} fall=1 targ v({pin}) val={fall_to} fall=1
meas tran low_after find v({pin}) at={stop}
set near_rise = "$&delay_rise"
set near_slew_rise = "$&slew_rise"
set near_low_before = "$&low_before"
set near_high_before = "$&high_before"
set near_fall = "$&delay_fall"
set near_slew_fall = "$&slew_fall"
set near_low_after = "$&low_after"
destroy all
* the same clock, with the data twice as far ahead
{levels_early}
tran {step} {end} 0 {max_step}
meas tran early_rise trig v({clock}) val={clock_level} rise=1 targ v({pin}) val={output_rise} rise=1
meas tran early_low_before find v({pin}) at={first_edge}
meas tran early_high_before find v({pin}) at={second_edge}
meas tran early_fall trig v({clock}) val={clock_level} rise=2 targ v({pin}) val={output_fall} fall=1
meas tran early_low_after find v({pin}) at={stop}
echo "RESULT job={job} delay_rise=$near_rise slew_rise=$near_slew_rise low_before=$near_low_before high_before=$near_high_before delay_fall=$near_fall slew_fall=$near_slew_fall low_after=$near_low_after early_rise=$&early_rise early_low_before=$&early_low_before early_high_before=$&early_high_before early_fall=$&early_fall early_low_after=$&early_low_after"
destroy all
