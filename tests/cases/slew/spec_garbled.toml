[segment]
vddd_decoupling_pf = 20.0
vdd_decoupling_pf = = 10.0

[load]
bond_inductance_nh = 2.0
bond_resistance_ohm = 0.2
board_capacitance_pf = 5.0
data_rate_mbps = 500
