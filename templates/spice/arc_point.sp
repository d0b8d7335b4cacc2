* point {job}: {title}
option temp={temp}
{loads}
* first edge, from the operating point of its side state
{levels_first}
tran {step} {end} 0 {max_step}
meas tran delay_first trig v({related}) val={input_first} {first_input}=1 targ v({pin}) val={output_first} {first}=1
meas tran slew_first trig v({pin}) val={first_from} {first}=1 targ v({pin}) val={first_to} {first}=1
meas tran settle_first find v({pin}) at={stop}
set first_delay = "$&delay_first"
set first_slew = "$&slew_first"
set first_settle = "$&settle_first"
destroy all
* second edge, from the operating point of its side state
{levels_second}
tran {step} {end} 0 {max_step}
meas tran delay_second trig v({related}) val={input_second} {second_input}=1 targ v({pin}) val={output_second} {second}=1
meas tran slew_second trig v({pin}) val={second_from} {second}=1 targ v({pin}) val={second_to} {second}=1
meas tran settle_second find v({pin}) at={stop}
echo "RESULT job={job} delay_first=$first_delay slew_first=$first_slew settle_first=$first_settle delay_second=$&delay_second slew_second=$&slew_second settle_second=$&settle_second"
destroy all
