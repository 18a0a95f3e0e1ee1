# Wake bench post script

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lna wake.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build tests wake]

# Write one text file in a fresh folder
proc folderWith {name files} {
    global runs
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    dict for {file text} $files {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

puts "wake.test: the generated bursts and the waveform reader"

test wake-bursts-generated {the committed bursts.spice is what bursts.tcl writes} -body {
    set channel [open [file join $root benches lna bursts.spice]]
    set committed [read $channel]
    close $channel
    expr {$committed eq [benchrun::bursts::include]}
} -result 1

test wake-bursts-whole-periods {every burst starts a whole number of periods after the en edge} -body {
    set period [benchrun::bursts::period]
    set off {}
    foreach time [benchrun::bursts::startTimes] {
        set cycles [expr {($time - $benchrun::bursts::edge) / $period}]
        if {abs($cycles - round($cycles)) > 1e-6} {
            lappend off $time
        }
    }
    set off
} -result {}

test wake-missing-file {a missing waveform fails} -body {
    benchrun::wake::figures [folderWith missing {}] 1.8
} -returnCodes error -match glob -result {no waveform *settled.txt}

test wake-garbled-value {a garbled value fails} -body {
    set text "time v(rfout) i(vdd) v(xdut.gn) v(xdut.gp)\n0 0 -1e-3 0.7 0.8\n1e-9 0.1 1.2.3 0.7 0.8\n"
    benchrun::wake::readWaveform [file join [folderWith garbled [list settled.txt $text]] settled.txt] \
        $benchrun::wake::settledColumns
} -returnCodes error -result {settled.txt line 3 has "1.2.3" for i(vdd)}

test wake-wrong-columns {a waveform with other columns fails} -body {
    set text "time v(rfout) i(vdd)\n0 0 -1e-3\n1e-9 0.1 -1e-3\n"
    benchrun::wake::readWaveform [file join [folderWith columns [list settled.txt $text]] settled.txt] \
        $benchrun::wake::settledColumns
} -returnCodes error -result {settled.txt holds "time v(rfout) i(vdd)", not "time v(rfout) i(vdd) v(xdut.gn) v(xdut.gp)"}

test wake-back-in-time {a waveform that goes back in time fails} -body {
    set text "time v(rfout) i(vdd) v(xdut.gn) v(xdut.gp)\n0 0 -1e-3 0.7 0.8\n2e-9 0.1 -1e-3 0.7 0.8\n1e-9 0.1 -1e-3 0.7 0.8\n"
    benchrun::wake::readWaveform [file join [folderWith back [list settled.txt $text]] settled.txt] \
        $benchrun::wake::settledColumns
} -returnCodes error -result {settled.txt line 4 goes back in time to 1e-9 s}

test wake-current-band {a current 5.1% high is outside the band and 4.9% inside} -body {
    # 5.1% falls to 5% at 1 + 0.001/0.051, and the rise from 0 to 4.9%
    # enters the band at 0.95/1.049
    list [format %.4f [benchrun::wake::currentSettled {0 1 2 3} {0 1.051 1.0 1.0} 1.0]] \
        [format %.4f [benchrun::wake::currentSettled {0 1 2 3} {0 1.049 1.0 1.0} 1.0]]
} -result {1.0196 0.9056}

test wake-current-unsettled {a current still outside the band at the end gives no time} -body {
    benchrun::wake::currentSettled {0 1 2 3} {0 1.0 1.0 0.94} 1.0
} -result {}

test wake-gain-band {bursts 1.01 dB low or high are outside, 0.99 dB inside, in both orders} -body {
    list [benchrun::wake::gainSettled {{1 0 -1.01} {2 0 0.99} {3 0 0}}] \
        [benchrun::wake::gainSettled {{1 0 1.01} {2 0 -0.99} {3 0 0}}] \
        [benchrun::wake::gainSettled {{1 0 -0.99} {2 0 1.01} {3 0 0}}]
} -result {2 2 3}

test wake-gain-late-fall {a late burst out of the band after earlier ones were in it moves the time} -body {
    benchrun::wake::gainSettled {{1 0 -5} {2 0 0} {3 0 -1.2} {4 0 0}}
} -result 4

test wake-gain-unsettled {a last burst outside the band gives no time} -body {
    benchrun::wake::gainSettled {{1 0 -5} {2 0 0} {3 0 -1.2}}
} -result {}

cleanupTests
