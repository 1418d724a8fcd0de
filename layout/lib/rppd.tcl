# rppd resistor strings
