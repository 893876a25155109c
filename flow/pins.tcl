# Inputs on the bottom edge and outputs on the top edge, on Metal2. Pins on the side edges lie
# under the ring's via stacks, where the router needs many passes to clear a spacing violation.
set_io_pin_constraint -pin_names {CLK PD} -region bottom:*
set_io_pin_constraint -pin_names {EN CLAMP READY} -region top:*
