# ============================================================
#  doc_examples.test   datasheet example comparison
# ============================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests doc_examples.tcl]

set work [file join $root build test doc_examples]
file delete -force $work
file mkdir $work

proc file_of {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set script [file_of script.tcl "proc draw {} {\n    set a 1\n\n    set b 2\n}\nset c 3\n"]

proc verdict {text} {
    set doc [file_of doc.md $text]
    if {[catch {examples::main [list $doc $::script]} message]} {
        return "FAIL $message"
    }
    return PASS
}

# ------------------------------------------------------------
#  Examples found and not found
# ------------------------------------------------------------
test examples-found {indented and blank-separated lines match} \
    {verdict "# Doc\n\n```tcl\nset a 1\nset b 2\n```\n\ntext\n\n```tcl\nset c 3\n```\n"} PASS
test examples-one-changed {one changed value fails} \
    {verdict "```tcl\nset a 1\nset b 3\n```\n"} {FAIL 1 examples differ from the scripts}
test examples-order {lines out of order fail} \
    {verdict "```tcl\nset b 2\nset a 1\n```\n"} {FAIL 1 examples differ from the scripts}
test examples-extra-line {a line the script lacks fails} \
    {verdict "```tcl\nset a 1\nset b 2\nset d 4\n```\n"} {FAIL 1 examples differ from the scripts}
test examples-second-script {an example of the second script passes} -body {
    set doc [file_of two.md "```tcl\nputs done\n```\n"]
    set other [file_of other.tcl "puts done\n"]
    examples::main [list $doc $script $other]
} -output "doc examples: PASS 1 examples of [file join $work two.md]\n"
test examples-message {the message names the line and the first line of the example} -body {
    examples::missing [file_of where.md "text\n```tcl\nset z 9\n```\n"] [list $script]
} -result [list "[file join $work where.md]:2: example not in [file join $work script.tcl]: set z 9"]

# ------------------------------------------------------------
#  Missing and garbled
# ------------------------------------------------------------
test examples-no-example {a document without examples fails} \
    {verdict "# Doc\n\ntext only\n"} "FAIL [file join $work doc.md]: no example"
test examples-unclosed {an unclosed example fails} \
    {verdict "```tcl\nset a 1\n"} "FAIL [file join $work doc.md]:1: an example that is never closed"
test examples-empty {an empty example fails} \
    {verdict "```tcl\n\n```\n"} "FAIL [file join $work doc.md]:1: an empty example"
test examples-other-language {a shell block fails} \
    {verdict "```sh\nmake\n```\n"} "FAIL [file join $work doc.md]:1: a fenced block in 'sh', allowed tcl only"
test examples-no-doc {a missing document fails} -body {
    catch {examples::main [list [file join $work none.md] $script]} message
    set message
} -result "no file [file join $work none.md]"
test examples-no-script {a missing script fails} -body {
    catch {examples::main [list [file_of ok.md "```tcl\nset c 3\n```\n"] [file join $work none.tcl]]} message
    set message
} -result "no file [file join $work none.tcl]"
test examples-no-arguments {a call without scripts fails} -body {
    catch {examples::main [list doc.md]} message
    set message
} -result {usage: doc_examples.tcl DOC SCRIPT ...}

tcltest::cleanupTests
