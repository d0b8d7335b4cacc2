* point {job}: {title}
option temp={temp}
* {pin} rises, {beginning}
{sources_rise}
tran {step} {end} 0 {max_step}
meas tran charge_rise integ i(v{pin}) from={from} to={stop}
{ends_rise}
set rise_charge = "$&charge_rise"
{keep_rise}
destroy all
* {pin} falls, {beginning}
{sources_fall}
tran {step} {end} 0 {max_step}
meas tran charge_fall integ i(v{pin}) from={from} to={stop}
{ends_fall}
echo "RESULT job={job} charge_rise=$rise_charge{report_rise} charge_fall=$&charge_fall{report_fall}"
destroy all
