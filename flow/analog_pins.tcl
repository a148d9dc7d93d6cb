# Timing of the analog lane at the logic's pins, in ps after the clock at the same pin rises.
# The deserializer launches rx_data on the rising edge of its word clock (rx_clk). The serializer
# sends the first half of a word while its clock (tx_clk) is low and latches the second half as the
# clock rises again, so tx_data must settle early in the cycle and hold past the next rising edge.
# The lane and word window benches hold the circuits inside these times at every corner.
set rx_data_earliest 10     ;# the earliest rxd change at the fast corner, less a guard
set rx_data_latest   45     ;# the latest at the slow corner, with a guard
set tx_data_settled  300    ;# below the latest settling that the serializer takes at any corner
set tx_data_held     20     ;# above the earliest change of the next word that it takes at any corner
