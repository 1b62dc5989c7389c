# Run one layout script from build/layout, then leave Magic
source [file join [file dirname [info script]] $env(LAYOUT_SCRIPT)]
quit -noprompt
