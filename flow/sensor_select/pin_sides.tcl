# Put the pins on their edges
#
# The address and EN come from the remote backend with V_SENSOR, so their pins stay on the bottom edge.
# The ring pair's pins go on the top edge over the rings, so that their wires stay clear of V_SENSOR
# and the decoder. PLACE_PINS_ARGS narrows both edges.

# hold each group to its edge
set_io_pin_constraint -pin_names {A[0] A[1] A[2] EN} -region bottom:*
set_io_pin_constraint -pin_names {RING_EN F_CTAT F_PTAT} -region top:*
