namespace eval sizing {}

# JSON PARSER
# tcllib's json package skips characters that it cannot read and accepts
# text after the value, so a damaged record could be read as valid. This
# parser takes JSON as RFC 8259 defines it, refuses a member name that
# appears twice in one object, and fails on anything else.
# Values come back tagged with their kind: {object DICT}, {array LIST},
# {string TEXT}, {number TEXT} or {literal true|false|null}.

proc sizing::parse_json {text} {
    set position 0
    set value [parse_value $text position]
    space $text position
    if {$position < [string length $text]} {
        fail $text $position "text after the end of the JSON value"
    }
    return $value
}

proc sizing::fail {text position message} {
    set line [expr {[regexp -all {\n} [string range $text 0 [expr {$position - 1}]]] + 1}]
    error "line $line: $message"
}

proc sizing::space {text name} {
    upvar 1 $name position
    regexp -start $position {\A[ \t\r\n]*} $text blank
    incr position [string length $blank]
}

proc sizing::parse_value {text name} {
    upvar 1 $name position
    space $text position
    set char [string index $text $position]
    if {$char eq "\{"} {
        return [parse_object $text position]
    }
    if {$char eq "\["} {
        return [parse_array $text position]
    }
    if {$char eq "\""} {
        return [list string [parse_string $text position]]
    }
    if {[regexp -start $position {\A-?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?} $text number]} {
        incr position [string length $number]
        return [list number $number]
    }
    if {[regexp -start $position {\A(?:true|false|null)} $text word]} {
        incr position [string length $word]
        return [list literal $word]
    }
    if {$char eq ""} {
        fail $text $position "the text ends where a value is expected"
    }
    fail $text $position "a value is expected at '$char'"
}

proc sizing::parse_string {text name} {
    upvar 1 $name position
    set pattern {\A"((?:[^"\\\u0000-\u001f]|\\["\\/bfnrt]|\\u[0-9a-fA-F]{4})*)"}
    if {![regexp -start $position $pattern $text token body]} {
        fail $text $position "malformed string"
    }
    incr position [string length $token]
    return [subst -nocommands -novariables $body]
}

proc sizing::parse_object {text name} {
    upvar 1 $name position
    incr position
    set members [dict create]
    space $text position
    if {[string index $text $position] eq "\}"} {
        incr position
        return [list object $members]
    }
    while 1 {
        space $text position
        if {[string index $text $position] ne "\""} {
            fail $text $position "a member name is expected"
        }
        set key [parse_string $text position]
        if {[dict exists $members $key]} {
            fail $text $position "member \"$key\" appears twice"
        }
        space $text position
        if {[string index $text $position] ne ":"} {
            fail $text $position "':' is expected after \"$key\""
        }
        incr position
        dict set members $key [parse_value $text position]
        space $text position
        set char [string index $text $position]
        incr position
        if {$char eq "\}"} {
            return [list object $members]
        }
        if {$char eq ""} {
            fail $text $position "the text ends inside an object"
        }
        if {$char ne ","} {
            fail $text [expr {$position - 1}] "',' or '\}' is expected"
        }
    }
}

proc sizing::parse_array {text name} {
    upvar 1 $name position
    incr position
    set items {}
    space $text position
    if {[string index $text $position] eq "\]"} {
        incr position
        return [list array $items]
    }
    while 1 {
        lappend items [parse_value $text position]
        space $text position
        set char [string index $text $position]
        incr position
        if {$char eq "\]"} {
            return [list array $items]
        }
        if {$char eq ""} {
            fail $text $position "the text ends inside an array"
        }
        if {$char ne ","} {
            fail $text [expr {$position - 1}] "',' or '\]' is expected"
        }
    }
}

# SIZING RECORD
# Reads the record of one cell and returns its instances as a dict from
# name to tagged fields. Sections other than the instances are left alone.

proc sizing::read_record {path cell} {
    if {![file isfile $path]} {
        error "sizing record $path does not exist"
    }
    set handle [open $path r]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    if {[catch {parse_json $text} tree]} {
        error "$path is not valid JSON: $tree"
    }
    lassign $tree kind top
    if {$kind ne "object"} {
        error "$path holds a JSON $kind, not an object"
    }
    foreach key {format cell instances} {
        if {![dict exists $top $key]} {
            error "$path has no \"$key\""
        }
    }
    lassign [dict get $top format] kind format
    if {$kind ne "number"} {
        error "$path: \"format\" is a JSON $kind, not a number"
    }
    if {$format != 1} {
        error "$path is format $format, the generator reads format 1"
    }
    lassign [dict get $top cell] kind found
    if {$kind ne "string"} {
        error "$path: \"cell\" is a JSON $kind, not a string"
    }
    if {$found ne $cell} {
        error "$path is the record of $found, not of $cell"
    }
    lassign [dict get $top instances] kind instances
    if {$kind ne "object"} {
        error "$path: \"instances\" is a JSON $kind, not an object"
    }
    dict for {name fields} $instances {
        if {[lindex $fields 0] ne "object"} {
            error "$path: instance $name is a JSON [lindex $fields 0], not an object"
        }
        dict set instances $name [lindex $fields 1]
    }
    return $instances
}

# A field of an instance, which must be of the given kind.
proc sizing::field {instances path name key kind} {
    if {![dict exists $instances $name]} {
        error "$path has no instance $name"
    }
    set fields [dict get $instances $name]
    if {![dict exists $fields $key]} {
        error "$path: instance $name has no $key"
    }
    lassign [dict get $fields $key] found value
    if {$found ne $kind} {
        error "$path: $key of instance $name is a JSON $found, not a $kind"
    }
    return $value
}
