* cmfb: CMFB loop gain at vcmfb, switches static in track (hold = 0) or hold (hold = 1)
.param hold=0
.include spice/comparison_cell.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
iref iref 0 10u
rref iref 0 1meg
cref iref 0 50f

* SWITCHES, static
vp1 p1 0 {vdd*(1-hold)}
vp1b p1b 0 {vdd*hold}
vrst rst 0 {vdd}

* INPUT, Norton source on each leg at zero input
rsp iinp mid 50k
rsn iinn mid 50k
csp iinp mid 200f
csn iinn mid 200f

* CELL, opened at vcmfb
xbias vdd vss iref vbn vbnc vbp vbpc vcmref bias
xmem vdd vssm iinp iinn gp gn p1 p1b vcmfb_load vbp vcms mem_core
vsm vssm 0 0
xota vdd vss vcms vcmref vbn vcmfb_drive cmfb_ota
vinj vcmfb_drive vcmfb_load dc 0 ac 0
iinj 0 vcmfb_load dc 0 ac 0

* Each gate keeps its track voltage in hold. A resistor to its drain cannot set
* that: the gate tunnelling of the dummies, which are on in hold, moves a 1 TOhm
* operating point by 3% of the memory current at tt and 100 MOhm by 20% at ff_cold.
* An inductor shorts gate to drain for the operating point and is open over the sweep.
lgp gp iinp 1e9
lgn gn iinn 1e9

* LOADS, four copies and the common-mode copy into their summing nodes
vsum xsum 0 {vdd/2}
xc1 vss gp gn vbnc xsum xsum mem_copy
xc2 vss gp gn vbnc xsum xsum mem_copy
xc3 vss gp gn vbnc xsum xsum mem_copy
xc4 vss gp gn vbnc xsum xsum mem_copy
xc5 vss gp gn vbnc xsum xsum mem_copy

* ESTIMATED WIRING of the opened cell
xwdp iinp vss cparasitic C=20f
xwdn iinn vss cparasitic C=20f
xwgp gp vss cparasitic C=15f
xwgn gn vss cparasitic C=15f

vhold hold_state 0 {hold}

.control
set num_threads=1
let vddv = @vdd[dc]
let holdv = @vhold[dc]
let p1v = vddv*(1 - holdv)
let p1bv = vddv*holdv
set vdd_value = "$&vddv"
set p1_state = "$&p1v"
set p1b_state = "$&p1bv"
alter vp1 dc = $&vddv
alter vp1b dc = 0
op
let track_current = @n.xmem.xmp.nsg13_lv_nmos[ids] + @n.xmem.xmn.nsg13_lv_nmos[ids]
set track_current = "$&track_current"
alter vp1 dc = $p1_state
alter vp1b dc = $p1b_state
op
let state_current = @n.xmem.xmp.nsg13_lv_nmos[ids] + @n.xmem.xmn.nsg13_lv_nmos[ids]
let supply_current = i(vsm)
echo "cmfb: current of the cell's ground $&supply_current A"
let drive = v(vcmfb_drive)
let current_ratio = state_current/$track_current
echo "cmfb: memory current $&state_current A, $&current_ratio of its track value; vcmfb $&drive V"
set state_ok = 1
if abs(current_ratio - 1) gt 0.01
  set state_ok = 0
  echo "cmfb: the memory current is off its track value"
end
if drive lt 0.05 or drive gt $vdd_value - 0.05
  set state_ok = 0
  echo "cmfb: the amplifier output is at a rail"
end
set probe_x = "vcmfb_drive"
set probe_y = "vcmfb_load"
set ac_args = "dec 20 1e5 1e10"
.endc
.include benches/measure/loop_gain.inc
.end
