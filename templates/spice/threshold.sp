* valley-temp device thresholds {session}: the cells' output devices at {celsius} C, process {process}
{models}
vsupply supply 0 {vdd}
{devices}
.option {options}
.control
echo "VALLEY loaded"
option temp={celsius}
{points}
quit
.endc
.end
