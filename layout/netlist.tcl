namespace eval netlist {}

# Devices of one subcircuit of a SPICE netlist, keyed by upper-case instance
# name, each a dict of model, nodes and params, with the subcircuit's ports
# under the key _ports. Quoted parameter expressions are read as 0.
proc netlist::read {path cell} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> ports]} {
            set inside 1
            dict set devices _ports [string toupper $ports]
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.ends} $line]} {
            return $devices
        }
        regsub -all {"[^"]*"} $line 0 line
        regsub -all {'[^']*'} $line 0 line
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[dict size $params] == 0} {
                lappend nodes [string toupper $word]
            }
        }
        set name [string toupper [lindex $words 0]]
        dict set devices $name [dict create model [string tolower [lindex $nodes end]] \
            nodes [lrange $nodes 0 end-1] params $params]
    }
    error "$path: no complete .subckt $cell"
}
