#!/usr/bin/env tclsh
# ==============================================================================
# plots.tcl  datasheet curves from fresh simulation runs
# ==============================================================================

# usage: tclsh scripts/plots.tcl ?-out doc/plots? ?-only model,step,...?
# Every curve comes from a fresh `signoff sim` run of a product bench, run
# again by ngspice with a control block that writes the vectors.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set output doc/plots
set plots  {model step startup excursion loop psrr noise output layout macro}
set only   $plots
foreach {key value} $argv {
    switch -- $key {
        -out    { set output $value }
        -only   { set only [split $value ,] }
        default { puts stderr "usage: tclsh scripts/plots.tcl ?-out DIR? ?-only [join $plots ,]?"; exit 2 }
    }
}
foreach name $only {
    if {$name ni $plots} {
        puts stderr "plots: no plot named $name"
        exit 2
    }
}

set config signoff/ldo.toml
set work   build/plots
file mkdir $output $work

#   name       colour
set colours {
    blue       #1f5fa8
    red        #c0392b
    green      #2e8b57
    purple     #7d3c98
    orange     #e69f00
    grey       #707070
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {file text} {
    set channel [open $file w]
    puts $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# signoff empties its out folder first, so its own output goes beside it.
# signoff sim exits non-zero when a row misses. A plot of a bench whose row
# is open in signoff/pending passes missed_ok, and then accepts that exit
# only where every row line of the log reads met or missed and the log ends
# with signoff's closing line; a run that did not finish still fails when its
# folder or figure is read.
proc simulate {name bench corners {at ""} {missed_ok 0}} {
    set out [file join $::work $name]
    set command [list signoff sim $::config $bench --corner [join $corners ,] -j 1 --out $out]
    if {$at ne ""} {
        lappend command --at $at
    }
    if {[catch {exec {*}$command >& $out.log}]} {
        if {!$missed_ok || ![only_missed $out.log]} {
            error "signoff sim $bench at [join $corners ,] failed, see $out.log"
        }
        foreach line [split [slurp $out.log] \n] {
            if {[regexp {^row \S+, missed:} $line]} {
                puts "plots: $bench: $line"
            }
        }
    }
    return $out
}

# True where the log's rows are all met or missed, at least one missed, and
# its last line is signoff's closing line
proc only_missed {log} {
    set lines [split [string trim [slurp $log]] \n]
    if {![string match "Not a sign-off.*" [lindex $lines end]]} {
        return 0
    }
    set missed 0
    foreach line $lines {
        if {![string match "row *" $line]} continue
        if {[regexp {^row \S+, missed:} $line]} {
            incr missed
        } elseif {![regexp {^row \S+, met:} $line]} {
            return 0
        }
    }
    return [expr {$missed > 0}]
}

# The last value that the deck's .param lines give a parameter
proc parameter_of {folder name} {
    set value ""
    foreach line [split [slurp [file join $folder run.sp]] \n] {
        if {![regexp {^\.param\s+(.*)$} $line -> assignments]} continue
        foreach {- key given} [regexp -all -inline {(\w+)=(\S+)} $assignments] {
            if {$key eq $name} {
                set value $given
            }
        }
    }
    return $value
}

# signoff names a swept run's folder after the values as it prints them, so
# the values are read back from each candidate's run.sp. The folder must name
# every parameter given, which leaves out the runs at the deck's defaults.
proc run_folder {out bench corner {values {}}} {
    set found {}
    foreach folder [glob -nocomplain -type d [file join $out spec $bench *]] {
        set tail [file tail $folder]
        if {[dict size $values] == 0} {
            if {$tail eq $corner} {
                lappend found $folder
            }
            continue
        }
        if {![string match "${corner}_*" $tail]} continue
        set match 1
        dict for {key value} $values {
            if {[string first "_${key}_" [string range $tail [string length $corner] end]] < 0
                || [parameter_of $folder $key] != $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found $folder
        }
    }
    if {[llength $found] != 1} {
        error "no single run of $bench at $corner $values under $out/spec"
    }
    return [lindex $found 0]
}

# "tt, 1.8 V, 27 C" from signoff's first line of run.sp
proc conditions {folder} {
    set first [lindex [split [slurp [file join $folder run.sp]] \n] 0]
    if {![regexp {run at ([^,]+, [^,]+, [^,]+)} $first -> text]} {
        error "$folder/run.sp does not open with its corner"
    }
    return $text
}

# A figure that the bench printed in signoff's run
proc figure {folder name} {
    if {![regexp "(?n)^$name\\s*=\\s*(\\S+)" [slurp [file join $folder run.log]] -> value]} {
        error "$folder/run.log holds no $name"
    }
    return $value
}

# Every line outside the bench's control block stays, signoff's trailing
# .param lines too, since the last .param wins. The kit's models need the hsa
# behaviour, which only a start-up file sets before the deck is read.
proc replot {folder name control} {
    set block [list .control "set num_threads=1" "set wr_singlescale"]
    foreach line [split [string trim $control] \n] {
        lappend block [string trim $line]
    }
    lappend block .endc

    # Deck without the bench's control block
    set deck {}
    set inside 0
    set replaced 0
    foreach line [split [slurp [file join $folder run.sp]] \n] {
        set bare [string trim $line]
        if {$inside} {
            if {$bare eq ".endc"} {
                set inside 0
            }
            continue
        }
        if {$bare eq ".control"} {
            lappend deck {*}$block
            set inside 1
            incr replaced
            continue
        }
        lappend deck $line
    }
    if {$replaced != 1} {
        error "$folder/run.sp holds $replaced control blocks, not one"
    }
    spit [file join $folder $name.sp] [join $deck \n]
    spit [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue"

    # Run in the bench's folder
    set data [file join $folder $name.dat]
    set log  [file join $folder $name.log]
    file delete $data
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >& $name.log}]
    cd $here
    if {$failed || [regexp {(?n)^\s*Error} [slurp $log]]} {
        error "ngspice failed on $folder/$name.sp, see $log"
    }
    if {![file isfile $data] || [file size $data] == 0} {
        error "$folder/$name.sp wrote no $name.dat, see $log"
    }
    return $data
}

# Rows of numbers from a wrdata file
proc columns {data} {
    set rows {}
    foreach line [split [string trim [slurp $data]] \n] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# gnuplot
# ------------------------------------------------------------------------------

proc gnuplot {name text {size 640,420}} {
    set png  [file join $::output $name.png]
    set file [file join $::work $name.gp]
    set head [list \
        "set terminal pngcairo size $size font 'sans,9' noenhanced" \
        "set output '$png'" \
        "set grid xtics ytics lt 1 lc rgb '#dddddd'" \
        "set key box opaque Left reverse width -5 samplen 3"]
    spit $file [join [list {*}$head [string trim $text]] \n]
    file delete $png
    if {[catch {exec gnuplot $file >& $file.log}] || ![file isfile $png]} {
        error "gnuplot drew no $png, see $file.log"
    }
    if {[file size $png] >= 100000} {
        error "$png is [file size $png] bytes, not under 100 kB"
    }
    puts "plots: $png"
}

proc colour {name} {
    return [dict get $::colours $name]
}

# ------------------------------------------------------------------------------
# Model against its transistor reference
# ------------------------------------------------------------------------------

# The model bench writes reference.txt and model.txt, time in seconds and
# vout in volts, in its run folder at ff_hot_1v7. step.png draws them when
# this step has found both.
set model_traces {}

proc plot_model {} {
    if {![regexp {(?n)^name\s*=\s*"model"\s*$} [slurp $::config]]} {
        puts "plots: $::config has no model bench, step.png shows the step bench alone"
        return
    }
    set out [simulate model model {ff_hot_1v7}]
    set folder [run_folder $out model ff_hot_1v7]
    foreach file {reference.txt model.txt} {
        set path [file join $folder $file]
        if {![file isfile $path] || [file size $path] == 0} {
            error "the model bench wrote no $file in $folder"
        }
    }
    set ::model_traces [list \
        [file join $folder reference.txt] "transistor reference of the model bench" orange "lw 2 dt 3" \
        [file join $folder model.txt]     "SystemVerilog model"                     purple "lw 2 dt 2"]
}

# ------------------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------------------

proc plot_step {} {
    set out [simulate step step {ff_hot_1v7}]
    set folder [run_folder $out step ff_hot_1v7]
    set data [replot $folder step {
        save v(vout)
        tran 20n 100u
        wrdata step.dat v(vout)
    }]

    # Curves, with the model's where it ran
    set undershoot [format %.1f [figure $folder undershoot_mv]]
    set settling   [format %.1f [figure $folder settle_us]]

    set curves [list "'$data' using (\$1*1e6):2 with lines lw 2 lc rgb '[colour blue]'\
        title 'extracted cells, undershoot $undershoot mV, 1% in $settling us'"]
    foreach {file title hue style} $::model_traces {
        lappend curves "'$file' using (\$1*1e6):2 with lines $style lc rgb '[colour $hue]' title '$title'"
    }
    gnuplot step "
        set title 'Load step 1 to 100 uA at 60 us, ff_hot_1v7 ([conditions $folder]), extracted cells'
        set xlabel 'Time (us)'
        set ylabel 'vout (V)'
        set xrange \[59:70\]
        set key right center
        plot [join $curves {, }]
    "
}

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# en follows the supply ramp, or steps 30 us after it. The rows of the
# specification run the bench at 0 and 100 uA with both.
proc plot_startup {} {
    set out [simulate startup startup {ss_cold tt}]
    set curves {}
    foreach {corner hue} {ss_cold blue tt red} {
        foreach {delay timing} {0 "en with vin" 3e-5 "en 30 us late"} {
            foreach {load dash} {0 1 1e-4 2} {
                set folder [run_folder $out startup $corner [list en_delay $delay iload $load]]
                set data [replot $folder startup {
                    save v(vout)
                    tran 20n 140u
                    wrdata startup.dat v(vout)
                }]
                set settling  [format %.1f [figure $folder settle_us]]
                set peak      [format %.4f [figure $folder vout_peak]]
                set microamps [expr {round($load*1e6)}]
                lappend curves "'$data' using (\$1*1e6):2 with lines lw 2 dt $dash lc rgb '[colour $hue]'\
                    title '$corner, $microamps uA, $timing, $settling us, peak $peak V'"
            }
        }
        set description($corner) [conditions $folder]
    }
    gnuplot startup "
        set title 'Start-up after enable, ss_cold ($description(ss_cold)) and tt ($description(tt)), extracted cells'
        set xlabel 'Time (us)'
        set ylabel 'vout (V)'
        set xrange \[0:140\]
        set yrange \[0:1.6\]
        set key outside below left width -9 maxrows 4 title 'Settling to 1% after enable, highest vout'
        plot [join $curves {, }]
    " 640,560
}

# ------------------------------------------------------------------------------
# Load release and supply step
# ------------------------------------------------------------------------------

# Both rows are open (signoff/pending), so their misses are printed and the
# curves are drawn. Time runs from the edge at 60 us.
proc plot_excursion {} {
    set curves {}
    foreach {bench corners at} {
        release   {tt ff_hot_1v7} ""
        line_step {tt ss_cold}    "iload=1e-4"
    } {
        set control "save v(vout)\ntran 20n 100u\nwrdata $bench.dat v(vout)"
        set out [simulate $bench $bench $corners $at 1]
        foreach corner $corners hue {red blue} {
            set values [expr {$at eq "" ? {} : [list iload 1e-4]}]
            set folder [run_folder $out $bench $corner $values]
            set data [replot $folder $bench $control]
            set dash [expr {$bench eq "release" ? 1 : 2}]
            set what [expr {$bench eq "release" ? "100 to 1 uA release" : "vin 1.7 to 1.9 V in 1 us, 100 uA"}]
            lappend curves "'$data' using (\$1*1e6-60):2 with lines lw 2 dt $dash lc rgb '[colour $hue]'\
                title '$corner, $what'"
        }
    }
    gnuplot excursion "
        set title 'Load release and supply step at 60 us, extracted cells'
        set xlabel 'Time after the edge (us)'
        set ylabel 'vout (V)'
        set xrange \[-2:20\]
        set yrange \[1.38:1.58\]
        set key top right
        plot [join $curves {, }]
    "
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# Tian's probe as in the bench, with the same check of the operating point
set loop_control {
    op
    let vout_op = v(vout)
    if vout_op > 1.3 and vout_op < 1.5
        ac dec 40 10 100meg
        alter vprobe acmag = 0
        alter iprobe acmag = 1
        ac dec 40 10 100meg
        let tv = -ac1.v(vfb_div)/ac1.v(vfb_amp)
        let ti = -(1 + ac2.i(vprobe))/ac2.i(vprobe)
        let loop_gain = (tv*ti - 1)/(tv + ti + 2)
        let loop_db = db(loop_gain)
        let loop_deg = 180/pi*cph(loop_gain)
        wrdata loop.dat loop_db loop_deg
    else
        echo "Error: the operating point does not regulate"
    end
}

proc plot_loop {} {
    set out [simulate loop loop {tt ff_hot}]
    set curves {}
    set phases {}
    foreach {corner load hue} {tt 0 blue tt 1e-5 green tt 1e-4 red ff_hot 0 purple} {
        set folder [run_folder $out loop $corner [list iload $load]]
        set description($corner) [conditions $folder]
        set data [replot $folder loop $::loop_control]
        set margin [format %.0f [figure $folder pm_deg]]
        set unity  [format %.0f [figure $folder ugf_khz]]
        set microamps [expr {round($load*1e6)}]
        set style "with lines lw 2 lc rgb '[colour $hue]'"
        lappend curves "'$data' using 1:2 $style title '$corner, $microamps uA, PM $margin deg at $unity kHz'"
        lappend phases "'$data' using 1:3 $style notitle"
    }
    gnuplot loop "
        set multiplot
        set logscale x
        set xrange \[10:1e8\]
        set lmargin 9
        set rmargin 4
        set size 1,0.55
        set origin 0,0.45
        set title 'Loop gain, tt ($description(tt)) and ff_hot ($description(ff_hot)), extracted cells'
        set ylabel 'Magnitude (dB)'
        set xlabel ''
        set format x ''
        set key bottom left
        plot [join $curves {, }]
        set size 1,0.45
        set origin 0,0
        unset title
        unset key
        set format x '%.0s%c'
        set xlabel 'Frequency (Hz)'
        set ylabel 'Phase (deg)'
        set ytics 90
        plot [join $phases {, }], -180 with lines lw 1 dt 2 lc rgb '[colour grey]' notitle
        unset multiplot
    "
}

# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

# The same op check as the bench, over a wider band than its 100 Hz to 100 kHz
proc plot_psrr {} {
    set out [simulate psrr psrr {tt ss_cold ff_hot}]
    set curves {}
    foreach {corner hue} {tt blue ss_cold green ff_hot red} {
        set folder [run_folder $out psrr $corner]
        set data [replot $folder psrr {
            op
            let vout_op = v(vout)
            if vout_op > 1.3 and vout_op < 1.5
                ac dec 20 10 10meg
                let rejection_db = -db(v(vout))
                wrdata psrr.dat rejection_db
            else
                echo "Error: the operating point does not regulate"
            end
        }]
        set rejection [format %.1f [figure $folder psrr_db]]
        lappend curves "'$data' using 1:2 with lines lw 2 lc rgb '[colour $hue]'\
            title '$corner ([conditions $folder]), $rejection dB at 1 kHz'"
    }
    gnuplot psrr "
        set title 'Supply rejection at 10 uA load, extracted cells'
        set logscale x
        set xrange \[10:1e7\]
        set format x '%.0s%c'
        set xlabel 'Frequency (Hz)'
        set ylabel 'PSRR (dB)'
        set key top right
        plot [join $curves {, }]
    "
}

# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

# The noise bench writes noise.dat in its run folder, frequency and two
# densities in V/sqrt(Hz): as the kit models it, and with the poly resistor
# bodies put back from the operating point.
proc plot_noise {} {
    set out [simulate noise noise {tt ff_hot_1v7}]
    set curves {}
    foreach {corner hue} {tt blue ff_hot_1v7 red} {
        set folder [run_folder $out noise $corner]
        set data [file join $folder noise.dat]
        if {![file isfile $data] || [file size $data] == 0} {
            error "the noise bench wrote no noise.dat in $folder"
        }
        set kit      [format %.1f [figure $folder kit_uv]]
        set restored [format %.1f [figure $folder restored_uv]]
        lappend curves "'$data' using 1:(\$3*1e9) with lines lw 2 lc rgb '[colour $hue]'\
            title '$corner ([conditions $folder]), bodies restored, $restored uV rms'"
        lappend curves "'$data' using 1:(\$2*1e9) with lines lw 2 dt 2 lc rgb '[colour $hue]'\
            title '$corner, as the kit models it, $kit uV rms'"
    }
    gnuplot noise "
        set title 'Output noise density at 10 uA load, extracted cells, estimate'
        set logscale xy
        set xrange \[10:1e5\]
        set format x '%.0s%c'
        set xlabel 'Frequency (Hz)'
        set ylabel 'Noise density (nV/sqrt(Hz))'
        set yrange \[30:3000\]
        set ytics (30, 100, 300, 1000, 3000)
        set key bottom left title 'rms from 10 Hz to 100 kHz'
        plot [join $curves {, }]
    "
}

# ------------------------------------------------------------------------------
# Output against load
# ------------------------------------------------------------------------------

# The load steps by 5 uA in a transient from the start-up, each step held
# 30 us, in place of the step bench's own load. A DC sweep is no use here: it
# can land on a false operating point of ldo_bias, with its poly resistors at
# gigavolts, that still leaves vout near 1.36 V. A ramp slow enough to lag the
# settled output by under 0.1 mV would take milliseconds.
proc plot_output {} {
    set out [simulate output step {tt} vdd=1.7,1.8,1.9]

    # Load levels and sample times
    set levels  {0}
    set samples {59.9e-6}
    set pwl     {0 0}
    for {set k 1} {$k <= 20} {incr k} {
        set edge [expr {60 + 30*($k - 1)}]
        lappend pwl ${edge}u [expr {5*($k - 1)}]u [expr {$edge + 0.1}]u [expr {5*$k}]u
        lappend levels [expr {5*$k}]
        lappend samples [expr {($edge + 29.9)*1e-6}]
    }

    set curves {}
    foreach {supply hue} {1.7 blue 1.8 green 1.9 red} {
        set folder [run_folder $out step tt [list vdd $supply]]
        set data [replot $folder output "
            alter @iload\[pwl\] = \[ $pwl \]
            save v(vout) @iload\[current\]
            tran 0.1u 660u
            wrdata output.dat @iload\[current\] v(vout)
        "]
        # Settled vout at the end of each level
        set rows [columns $data]
        set index 0
        set points {}
        foreach sample $samples level $levels {
            while {$index + 1 < [llength $rows] && [lindex $rows $index+1 0] <= $sample} {
                incr index
            }
            lassign [lindex $rows $index] time current vout
            if {abs($current - $level*1e-6) > 1e-9} {
                error "the load in $folder is $current A at $time s, not $level uA"
            }
            if {$vout < 1.3 || $vout > 1.5} {
                error "vout in $folder is $vout V at $level uA"
            }
            lappend points "$level $vout"
        }
        set file [file join $folder output_points.dat]
        spit $file [join $points \n]
        lappend curves "'$file' using 1:2 with linespoints lw 2 pt 7 ps 0.6 lc rgb '[colour $hue]'\
            title '$supply V, [format %.2f [expr {([lindex $points 0 1] - [lindex $points end 1])*1e3}]] mV from 0 to 100 uA'"
    }
    gnuplot output "
        set title 'Output against load, tt at 27 C, extracted cells'
        set xlabel 'Load (uA)'
        set ylabel 'vout (V)'
        set xrange \[0:100\]
        set format y '%.4f'
        set key top right title 'Supply, each load held 30 us'
        plot [join $curves {, }]
    "
}

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# Every tile spans the same area, so the cells keep their relative sizes.
# One picture of a GDS through a window, in the kit's layer colours where
# the caller found them. Both render scripts below start with it.
set snapshot {
import sys
import klayout.db as db
import klayout.lay as lay

def snapshot(gds, png, window):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if layers:
        view.load_layout(gds, layers, True)
    else:
        view.load_layout(gds, True)
    view.max_hier()
    view.zoom_box(window)
    view.save_image(png, width, height)
}

set render {

layers, width, height = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
cells = sys.argv[4:]

boxes = {}
for gds in cells[0::2]:
    layout = db.Layout()
    layout.read(gds)
    boxes[gds] = layout.top_cell().dbbox()
span_x = 1.08 * max(max(box.width() for box in boxes.values()),
                    max(box.height() for box in boxes.values()) * width / height)
span_y = span_x * height / width

for gds, png in zip(cells[0::2], cells[1::2]):
    center = boxes[gds].center()
    snapshot(gds, png, db.DBox(center.x - span_x / 2, center.y - span_y / 2,
                               center.x + span_x / 2, center.y + span_y / 2))
    print(f"{gds} {boxes[gds].width():.1f} {boxes[gds].height():.1f} {span_x:.1f} {span_y:.1f}")
}

# The kit's KLayout layer colours, or "" for KLayout's own
proc layer_file {} {
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech klayout]
    return [lindex [lsort [glob -nocomplain [file join $tech *.lyp] [file join $tech * *.lyp]]] 0]
}

# Runs a render script in the empty folder work/NAME, with the image size and
# the GDS files and pictures in arguments, and returns its log
proc render {name script width height gds_files arguments} {
    global env
    if {![info exists env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set, so KLayout's Python module cannot be found"
    }
    foreach gds $gds_files {
        if {![file isfile $gds]} {
            error "no $gds, run make layout"
        }
    }
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    spit [file join $folder render.py] "[string trim $::snapshot]\n\n[string trim $script]"

    set log [file join $folder render.log]
    if {[catch {exec $env(PYTHON_EXE) [file join $folder render.py] [layer_file] $width $height {*}$arguments >& $log}]} {
        error "KLayout rendered no $name, see $log"
    }
    return $log
}

proc plot_layout {} {
    # Tiles from KLayout
    set folder [file join $::work layout]
    set files {}
    set arguments {}
    set cells {ldo_enable ldo_bias ldo_ota ldo_pass ldo_cc ldo_divider ldo_detect ldo_discharge}
    foreach cell $cells {
        set gds [file join build layout $cell.gds]
        lappend files $gds
        lappend arguments $gds [file join $folder $cell.png]
    }
    set log [render layout $::render 320 190 $files $arguments]

    # All tiles in one image
    set tiles {}
    foreach line [split [slurp $log] \n] {
        if {![regexp {^(\S+\.gds) (\S+) (\S+) (\S+) (\S+)$} $line -> gds width height span_x span_y]} continue
        set cell [file rootname [file tail $gds]]
        set png [file join $folder $cell.png]
        if {![file isfile $png]} {
            error "KLayout wrote no $png"
        }
        lappend tiles "
            set xlabel '$cell, [format %.1f $width] x [format %.1f $height] um' offset 0,1
            plot '$png' binary filetype=png with rgbimage notitle
        "
    }
    if {[llength $tiles] != [llength $cells]} {
        error "KLayout rendered [llength $tiles] of [llength $cells] cells, see $log"
    }
    set layers [layer_file]
    set source [expr {$layers eq "" ? "default KLayout colours" : "layer colours of [file tail $layers]"}]
    gnuplot layout "
        set multiplot layout 2,4 title 'Drawn cells at one scale, each tile [format %.0f $span_x] x [format %.0f $span_y] um, $source'\
            margins 0.01,0.99,0.05,0.92 spacing 0.02,0.09
        unset border
        unset tics
        unset key
        set size ratio -1
        [join $tiles \n]
        unset multiplot
    " 900,460
}

# ------------------------------------------------------------------------------
# Macro floorplan
# ------------------------------------------------------------------------------

# Renders the assembled macro and prints each leaf instance's centre in the
# image's pixels, y from the bottom, for gnuplot's labels.
set render_macro {

layers, width, height, gds, png = sys.argv[1], int(sys.argv[2]), int(sys.argv[3]), sys.argv[4], sys.argv[5]

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()
span_x = 1.04 * max(box.width(), box.height() * width / height)
span_y = span_x * height / width
left = box.center().x - span_x / 2
bottom = box.center().y - span_y / 2

snapshot(gds, png, db.DBox(left, bottom, left + span_x, bottom + span_y))
print(f"macro {box.width():.1f} {box.height():.1f}")
for instance in top.each_inst():
    centre = instance.dbbox().center()
    print(f"leaf {instance.cell.name} {(centre.x - left) / span_x * width:.1f} "
          f"{(centre.y - bottom) / span_y * height:.1f}")
}

proc plot_macro {} {
    set gds [file join build layout ldo.gds]
    set png [file join $::work macro ldo.png]
    set log [render macro $::render_macro 600 330 [list $gds] [list $gds $png]]
    if {![file isfile $png]} {
        error "KLayout rendered no macro, see $log"
    }

    # Leaf names over the image
    set labels {}
    set size ""
    foreach line [split [slurp $log] \n] {
        if {[regexp {^macro (\S+) (\S+)$} $line -> width height]} {
            set size "[format %.1f $width] x [format %.1f $height] um"
        } elseif {[regexp {^leaf (\S+) (\S+) (\S+)$} $line -> cell x y]} {
            lappend labels "set label '$cell' at $x,$y center front boxed textcolor rgb 'black' font 'sans,10'"
        }
    }
    if {$size eq "" || [llength $labels] != 8} {
        error "the macro render gave [llength $labels] of 8 leaves, see $log"
    }
    gnuplot macro "
        set title 'Macro ldo, $size, leaf cells placed and routed by hand'
        unset border
        unset tics
        unset key
        unset grid
        set style textbox opaque fillcolor rgb 'white' noborder
        set size ratio -1
        set xrange \[0:600\]
        set yrange \[0:330\]
        [join $labels \n]
        plot '$png' binary filetype=png with rgbimage notitle
    "
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

set failures {}
foreach name $plots {
    if {$name ni $only} continue
    if {[catch {plot_$name} message]} {
        puts stderr "plots: $name: $message"
        lappend failures $name
    }
}
if {[llength $failures]} {
    puts stderr "plots: failed: [join $failures {, }]"
    exit 1
}
