# Track widths of the tile's parts
# The tile's cells and the test cells of the same parts read these, so
# that a test cell is drawn as the tile draws it. Widths in um.

set parts [dict create]

# Main and auxiliary pairs carry the tail current on their source tracks
dict set parts main {track_w 0.8 source_track_w 2.0 drain_space 1.2 track_space 1.2}
dict set parts aux {track_w 0.8 source_track_w 2.0 track_space 1.2}
dict set parts load {track_w 0.8 drain_space 1.2 track_space 1.2}

# M8 carries the tail current on both its source and drain tracks
dict set parts tail {per_row 4 source_track_w 2.0 track_w 1.2 source_strips 1}
dict set parts reference {source_track_w 2.0 source_strips 1}

# Trim DAC switches in two rows, each beside its n-well tie (LU.a): the
# termination and low bits in one, the high bits in the other
dict set parts switches {rows {{t 0 1} {2 3 4}}}
