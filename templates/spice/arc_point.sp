* point {job}: {title}
option temp={temp} abstol={abstol}
{levels}
{loads}
tran {step} {end} 0 {max_step}
meas tran delay_first trig v({related}) val={input_rise} rise=1 targ v({pin}) val={output_first} {first}=1 td={first_start}
meas tran slew_first trig v({pin}) val={first_from} {first}=1 td={first_start} targ v({pin}) val={first_to} {first}=1 td={first_start}
meas tran settle_first find v({pin}) at={second_start}
meas tran delay_second trig v({related}) val={input_fall} fall=1 targ v({pin}) val={output_second} {second}=1 td={second_start}
meas tran slew_second trig v({pin}) val={second_from} {second}=1 td={second_start} targ v({pin}) val={second_to} {second}=1 td={second_start}
meas tran settle_second find v({pin}) at={stop}
echo "RESULT job={job} delay_first=$&delay_first slew_first=$&slew_first settle_first=$&settle_first delay_second=$&delay_second slew_second=$&slew_second settle_second=$&settle_second"
destroy all
