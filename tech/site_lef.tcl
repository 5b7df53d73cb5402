source [file join [file dirname [info script]] template.tcl]

set path [lindex $argv 0]
set handle [open $path w]
puts $handle "VERSION 5.7 ;"
puts $handle "BUSBITCHARS \"\[\]\" ;"
puts $handle "DIVIDERCHAR \"/\" ;"
puts $handle ""
puts $handle "SITE $template::site"
puts $handle "  CLASS CORE ;"
puts $handle "  SYMMETRY Y ;"
puts $handle [format "  SIZE %.3f BY %.3f ;" $template::site_width $template::height]
puts $handle "END $template::site"
puts $handle ""
puts $handle "END LIBRARY"
close $handle
