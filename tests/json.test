package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib json.tcl]

test json-1 {typed fields in order} {
    json::object {corner string tt ui_ps number 62.5 code integer 34 trims integers {32 33 31 30} bits integers {1 0} delays numbers {1.5 -2e-3} thresholds table {0 -310.5 63 91.25}}
} "\{\n  \"corner\": \"tt\",\n  \"ui_ps\": 62.5,\n  \"code\": 34,\n  \"trims\": \[32, 33, 31, 30\],\n  \"bits\": \[1, 0\],\n  \"delays\": \[1.5, -0.002\],\n  \"thresholds\": \{\"0\": -310.5, \"63\": 91.25\}\n\}"

test json-2 {the output reads back in Python} -body {
    set text [json::object {name string "a \"quoted\" name" value number 1e-12}]
    exec python3 -c {import json, sys; d = json.loads(sys.stdin.read()); print(d["name"], d["value"])} << $text
} -result {a "quoted" name 1e-12}

test json-3 {a word in a number field fails} -body {
    json::object {delay number 12ps}
} -returnCodes error -match glob -result {*'delay' holds '12ps'*}

test json-4 {an empty number fails} -body {
    json::object {delay number {}}
} -returnCodes error -match glob -result {*not a finite number*}

test json-5 {infinity fails} -body {
    json::object {delay number Inf}
} -returnCodes error -match glob -result {*not a finite number*}

test json-6 {a fraction in an integer list fails} -body {
    json::object {bits integers {1 0 0.5}}
} -returnCodes error -match glob -result {*'bits' holds '0.5'*}

test json-7 {an unknown type fails} -body {
    json::object {delay real 1}
} -returnCodes error -match glob -result {*no type 'real'*}

test json-8 {a missing value fails} -body {
    json::object {delay number}
} -returnCodes error -match glob -result {*name, type and value*}

cleanupTests
