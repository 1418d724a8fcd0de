# Balun size table
# First values, read off sizing/first_sweep.sp (tt, VDS 0.5 V) at gm/ID 14 to 16:
# at L 0.13 um, gm/ID 15 gives about 6.5 uA/um and gm/ID 14.5 about 7.5 uA/um.
# The sizing study regenerates this file; until then it is kept as written here.
#
# Each device is drawn as units of nf fingers of width w (um), length l (um).
# Total width = w * nf * units.

set sizes [dict create]

# Main and reference devices M4 and M6, 0.6 mA each at gm/ID 15
dict set sizes m4  {type nmos w 4.0 l 0.13 nf 12 units 2}
dict set sizes m6  {type nmos w 4.0 l 0.13 nf 12 units 2}

# Active-inductor loads M10 and M11, 0.3 mA each at gm/ID 14.5
dict set sizes m10 {type nmos w 5.0 l 0.13 nf 4 units 2}
dict set sizes m11 {type nmos w 5.0 l 0.13 nf 4 units 2}

# Tail mirror of the bias cell: reference M9 and output M8 (ratio 8),
# 250 uA into the reference and 2 mA out, long channel
dict set sizes m8  {type nmos w 5.0 l 1.0 nf 4 units 8}
dict set sizes m9  {type nmos w 5.0 l 1.0 nf 4 units 1}

# PMOS mirror of the bias cell: reference M12 and output M13 (ratio 2),
# 125 uA from the V-to-I device in, 250 uA out to M9
dict set sizes m12 {type pmos w 4.0 l 1.0 nf 4 units 1}
dict set sizes m13 {type pmos w 4.0 l 1.0 nf 4 units 2}

# Unit rppd bar of the trim DAC's R-2R ladder (w, l in um)
dict set sizes rladder {w 1.0 l 10.0}

# Unit cap_cmim of the coupling capacitor and ratioed sections (w, l in um)
dict set sizes cunit {w 5.0 l 5.0}

# Input coupling capacitor, in units of cunit
dict set sizes ccouple {units 127}

# Ratioed section of the cap_cmim test cell: group b against group a, in
# units of cunit
dict set sizes cratio {a 1 b 4}
