env | grep SIGNOFF
echo ---- header; cat $SIGNOFF_HEADER
echo ---- netlist; cat $SIGNOFF_NETLIST
echo "f_min_ghz = 3.8"
