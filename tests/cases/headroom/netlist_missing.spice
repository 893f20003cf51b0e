* SIGNOFF_NETLIST names no file
* netlist none
* expect-fail
* expect-text cannot read
