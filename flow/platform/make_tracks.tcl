# Routing tracks of the probefabric template (PF_* from probefabric/template.py).
# met1 and li1 run horizontally on the 0.34 um track pitch, offset half a pitch
# from the row edge: 2.38 um rows hold exactly 7 tracks, the same under row flips.
# Vertical li1 / met2 tracks sit on the 0.46 um site (poly) pitch.
set t $::env(PF_TRACK)
set s $::env(PF_SITE_W)
make_tracks li1  -x_offset [expr {$s / 2}] -x_pitch $s -y_offset [expr {$t / 2}] -y_pitch $t
make_tracks met1 -x_offset [expr {$t / 2}] -x_pitch $t -y_offset [expr {$t / 2}] -y_pitch $t
make_tracks met2 -x_offset [expr {$s / 2}] -x_pitch $s -y_offset [expr {$s / 2}] -y_pitch $s
make_tracks met3 -x_offset [expr {$t}] -x_pitch [expr {2 * $t}] -y_offset [expr {$t}] -y_pitch [expr {2 * $t}]
make_tracks met4 -x_offset [expr {$s}] -x_pitch [expr {2 * $s}] -y_offset [expr {$s}] -y_pitch [expr {2 * $s}]
make_tracks met5 -x_offset [expr {5 * $t}] -x_pitch [expr {10 * $t}] -y_offset [expr {5 * $t}] -y_pitch [expr {10 * $t}]
