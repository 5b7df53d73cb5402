set top NAIVE_CEL
set library kit

# The core is 10.56 um wide, too narrow for a VSS stripe at the template's pitch.
set stripe_pitch 9.60
set stripe_offset 2.40
