# a new random code every cycle, the reset held still and EN held high
set code_ports {}
foreach bit {0 1 2 3 4 5 6 7} {
  lappend code_ports [get_ports "inputs\[$bit\]"]
}
set_power_activity -input_ports $code_ports -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports {inputs[9]}] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {inputs[10]}] -activity 0 -duty 1
