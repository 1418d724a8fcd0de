# Cell hold_switch: the track-and-hold's NMOS switch half, dummy and inverter halves
pigtail::table_hold_switch $sizes hsn hdn hin hbn {name hold_switch track_space 1.2 drain_space 1.2}
pigtail::guard_ring {name hold_switch}
