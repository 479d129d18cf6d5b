# PRBS7 feedback as netlisted: Q6 and Q7 into the XOR2, the XOR2 into slice 1.
# Repair buffered Q7 to relieve PRBS_OUT, at the loop's cost. Only these three nets are held, because
# an earlier attempt that held LOAD as well stopped hold repair with RSZ-3009.
foreach pin {prbs_flop_6/Q prbs_flop_7/Q prbs_xor_1/X} {
  set net [get_nets -of_objects [get_pins $pin]]
  set_dont_touch $net
  puts "PRBS7 loop: dont_touch on [get_full_name $net], driven by $pin"
}
