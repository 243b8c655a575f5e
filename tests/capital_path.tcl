# Controller image from a path with capitals

set root [file dirname [file dirname [file normalize [info script]]]]
set benches {capital_deck capital_command}
set failures 0

proc fail {message} {
    puts "capital_path: FAIL $message"
    incr ::failures
}

# Copy the built tree under a folder with capitals
set scratch [exec mktemp -d /tmp/sliph_path.XXXXXX]
set checkout [file join $scratch Checkout SLIPH]
file mkdir $checkout
cd $root
set files [split [string trimright [exec git ls-files] \n] \n]
exec tar -cf - {*}$files build/ctrl build/xschem build/layout | tar -xf - -C $checkout
puts "capital_path: copied [llength $files] files and the build into $checkout"

# Run both benches there, once by signoff and once through the bench runner
cd $checkout
set out [file join $scratch Checkout Run]
puts "capital_path: running [join $benches { and }] at tt"
set status [catch {exec signoff sim -j 1 tests/cases/capital_path.toml {*}$benches \
    --corner tt --schematic --out $out 2>@1} text]
puts $text
if {$status} {
    fail "signoff sim ended with an error"
}

# The controller must leave reset with P_CHARGE on its mode outputs
foreach bench $benches {
    if {![regexp -line "^$bench tt: (.*)\$" $text -> figures]} {
        fail "$bench printed no figures"
        continue
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)=(\S+?),?(?:\s|$)} $figures] {
        dict set values $name $value
    }
    set missing [lmap name {arm_delay_ns state_high state_low} {
        expr {[dict exists $values $name] && [string is double -strict [dict get $values $name]] ? [continue] : $name}
    }]
    if {[llength $missing]} {
        fail "$bench did not print [join $missing {, }]"
        continue
    }
    set delay [dict get $values arm_delay_ns]
    if {$delay <= 0 || $delay > 100} {
        fail "$bench armed the peak detector $delay ns after reset, not within 100 ns"
    } elseif {[dict get $values state_high] > 0.2 || [dict get $values state_low] < -0.2} {
        fail "$bench left P_CHARGE: state0 between [dict get $values state_low] and [dict get $values state_high] V"
    } else {
        puts "capital_path: $bench armed $delay ns after reset"
    }
}

# Keep the copy and its logs when anything failed
if {$failures} {
    puts "capital_path: $failures failures, logs kept in $out"
    exit 1
}
file delete -force $scratch
puts "capital_path: the controller ran from a path with capitals"
