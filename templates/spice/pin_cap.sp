* valley-temp pin capacitance session {session}: {cell}, process {process}
{models}
.include "{netlist}"
xdut {nodes} {cell}
{sources}
.option {options}
.control
echo "VALLEY loaded"
{points}
quit
.endc
.end
