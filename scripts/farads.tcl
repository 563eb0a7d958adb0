# a capacitance as SPICE writes it, in farads; the calling script defines fail
proc farads {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
    if {[regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnua]?)f?$} $text -> number unit]} {
        if {$unit eq ""} { return $number }
        return [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    fail "capacitance '$text' is no number"
}
