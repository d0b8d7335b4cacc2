* point {job}: every size with |Vgs| = |Vds| = {vdd} V and Vbs = 0, at {celsius} C
option temp={celsius}
alter vsupply dc={vdd}
op
{lets}
echo "RESULT job={job} {values}"
destroy all
