namespace eval json {}

# JSON OBJECT FROM TYPED FIELDS
# Fields come as name, type and value; types are number, integer, string,
# numbers, integers and table (a dict of names to numbers). A value that does
# not fit its type is an error, so no garbled field reaches a reader.
proc json::object {fields} {
    if {[llength $fields] % 3} {
        error "json: fields come as name, type and value"
    }
    set parts {}
    foreach {name type value} $fields {
        lappend parts "[string_value $name]: [typed $name $type $value]"
    }
    return "\{\n  [join $parts ",\n  "]\n\}"
}

proc json::typed {name type value} {
    switch -- $type {
        number { return [number $name $value] }
        integer { return [integer $name $value] }
        string { return [string_value $value] }
        numbers { return "\[[join [lmap item $value { number $name $item }] {, }]\]" }
        integers { return "\[[join [lmap item $value { integer $name $item }] {, }]\]" }
        table {
            set parts {}
            dict for {key item} $value {
                lappend parts "[string_value $key]: [number $name $item]"
            }
            return "\{[join $parts {, }]\}"
        }
        default { error "json: '$name' has no type '$type'" }
    }
}

proc json::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
        error "json: '$name' holds '$value', not a finite number"
    }
    return [format %.10g $value]
}

proc json::integer {name value} {
    if {![string is entier -strict $value]} {
        error "json: '$name' holds '$value', not an integer"
    }
    return [expr {$value}]
}

proc json::string_value {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $text]\""
}

proc json::write {path fields} {
    set text [object $fields]
    set handle [open $path w]
    puts $handle $text
    close $handle
}
