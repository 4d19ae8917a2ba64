package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set scratch [makeDirectory block_scratch]
set cases [file join $root tests cases block]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk_root ihp-sg13g2]
set cells [exec -ignorestderr tclsh [file join $root layout cells.tcl] [file join $root signoff hv.toml]]
source [file join $root tests helpers.tcl]

# block/merge.py (or a copy) on one DEF, with the library's LEF and GDS unless
# other GDS files are given; returns the exit status and the output
proc merge {def out {gds {}} {script {}}} {
    global root python kit cells
    if {$script eq {}} { set script [file join $root block merge.py] }
    if {$gds eq {}} { set gds [lmap cell $cells {file join $root build gds $cell.gds}] }
    set lefs [list [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef] [file join $root tech hv_site.lef] \
                  {*}[lmap cell $cells {file join $root lef $cell.lef}]]
    set status [catch {exec $python $script $def $out --map [file join $kit libs.tech klayout tech sg13g2.map] \
                           --lef {*}$lefs --gds {*}$gds 2>@1} output]
    return [list $status $output]
}

# top cell and placed cells of a GDS, as "TOP CELL:COUNT ..."
proc placed {gds} {
    global python
    exec -ignorestderr $python -c {
import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1])
top = layout.top_cell()
counts = {}
for instance in top.each_inst():
    if not instance.cell.name.startswith("VIA"):
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
print(top.name, *(f"{name}:{count}" for name, count in sorted(counts.items())))
} $gds
}

# block/picture.py on a GDS; returns the exit status and the output
proc picture {gds png} {
    global root python kit
    set status [catch {exec $python [file join $root block picture.py] $gds $png \
                           [file join $kit libs.tech klayout tech sg13g2.lyp] 2>@1} output]
    return [list $status $output]
}

proc png_head {png} {
    set handle [open $png rb]
    set head [read $handle 8]
    close $handle
    expr {$head eq "\x89PNG\r\n\x1a\n"}
}

# Stand-in for python: the warning that the system's klayout module prints on
# stderr, then the real python, then TAIL
proc python_stand_in {name tail} {
    global python scratch
    set real [lindex [auto_execok $python] 0]
    if {$real eq ""} { error "no $python to stand in for" }
    set path [file join $scratch $name]
    write_file $path [join [list "#!/bin/sh" "# stand-in for python in tests/block.test" \
        "echo 'QObject::startTimer: Timers can only be used with threads started with QThread' >&2" \
        "'$real' \"\$@\"" $tail] \n]\n
    file attributes $path -permissions 0755
    return $path
}

# openroad on the flow in a copy, with ENVIRONMENT for env
proc run_flow {copy {environment {}}} {
    set status [catch {exec env {*}$environment sh -c "cd $copy && openroad -no_init -exit block/flow.tcl" 2>@1} output]
    return [list $status $output]
}

proc build_block_files {copy} {
    lsort [lmap path [glob -nocomplain -directory [file join $copy build block] *] {file tail $path}]
}

# a copy of what the block's make steps read
proc block_copy {name} {
    global root scratch
    project_copy $root $scratch $name {Makefile block layout tech cells lef lib}
}

proc block_files {copy} {
    lsort [lmap path [glob -nocomplain -directory [file join $copy build block] hv_block.*] {file tail $path}]
}

# stand-in for openroad: a shell script that runs BODY
proc stand_in {copy body} {
    set bin [file join $copy bin]
    file mkdir $bin
    write_file [file join $bin openroad] "#!/bin/sh\n# stand-in for openroad in tests/block.test\n$body\n"
    file attributes [file join $bin openroad] -permissions 0755
    return [list PATH=$bin:$::env(PATH)]
}

# MERGE

set two [file join $cases two_cells.def]

test block-1 {a DEF with a tap, an inverter and a flipped tap merges with each cell from its GDS} -body {
    set out [file join $scratch two.gds]
    lassign [merge $two $out] status output
    list $status [string match "*two_cells, 3 components, each from its GDS*" $output] [placed $out]
} -result {0 1 {two_cells hv_inv_1:1 hv_tap:2}}

test block-2 {a master with no GDS fails and leaves no GDS, not even the last one} -body {
    set def [file join $scratch missing.def]
    write_file $def [string map {"u_inv hv_inv_1" "u_inv hv_missing_1"} [read_file $two]]
    set out [file join $scratch two.gds]
    lassign [merge $def $out] status output
    list $status [string match "*no GDS holds hv_missing_1*" $output] [file exists $out] [file exists $out.part]
} -result {1 1 0 0}

test block-3 {a DEF cut off before END DESIGN fails} -body {
    set text [read_file $two]
    set def [file join $scratch cut.def]
    write_file $def [string range $text 0 [expr {[string first "NETS 1" $text] - 1}]]
    lassign [merge $def [file join $scratch cut.gds]] status output
    list $status [string match "*is cut off or is not DEF*" $output] [file exists [file join $scratch cut.gds]]
} -result {1 1 0}

test block-4 {a component count that disagrees with the list fails, one more and one fewer} -body {
    set result {}
    foreach count {4 2} {
        set def [file join $scratch count$count.def]
        write_file $def [string map [list "COMPONENTS 3 ;" "COMPONENTS $count ;"] [read_file $two]]
        lassign [merge $def [file join $scratch count.gds]] status output
        lappend result $status [string match "*declares $count components and lists 3*" $output]
    }
    set result
} -result {1 1 1 1}

test block-5 {a missing DEF fails} -body {
    lassign [merge [file join $scratch nowhere.def] [file join $scratch nowhere.gds]] status output
    list $status [string match "*cannot read*nowhere.def*" $output]
} -result {1 1}

test block-6 {a garbled component line fails} -body {
    set def [file join $scratch garbled.def]
    write_file $def [string map {"- u_inv hv_inv_1" "u_inv"} [read_file $two]]
    lassign [merge $def [file join $scratch garbled.gds]] status output
    list $status [string match "*unreadable component*" $output]
} -result {1 1}

test block-7 {one cell in two GDS files fails} -body {
    set gds [lmap cell $cells {file join $root build gds $cell.gds}]
    lappend gds [file join $root build gds hv_tap.gds]
    lassign [merge $two [file join $scratch twice.gds] $gds] status output
    list $status [string match "*cell hv_tap is in two GDS files*" $output]
} -result {1 1}

test block-8 {a merge that takes the cells from their LEF is refused (planted in a copy)} -body {
    set copy [file join $scratch lef_cells]
    file delete -force $copy
    file mkdir [file join $copy block]
    file copy [file join $root block merge.py] [file join $copy block]
    exec patch -s -d $copy -p1 -i [file join $cases lef_cells.patch] 2>@1
    lassign [merge $two [file join $scratch lef.gds] {} [file join $copy block merge.py]] status output
    list $status [regexp {hv_(inv_1|tap) in the merged layout differs from its GDS on [^\n]*\m31/0} $output] \
        [file exists [file join $scratch lef.gds]]
} -result {1 1 0}

test block-9 {the layer compare finds a changed box and a changed label, in both orders, and passes equal cells} -body {
    exec -ignorestderr $python -c {
import sys, klayout.db as db
sys.dont_write_bytecode = True
sys.path.insert(0, sys.argv[1])
import merge

def cell(boxes, texts=()):
    layout = db.Layout()
    top = layout.create_cell("c")
    for (layer, datatype), box in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    for (layer, datatype), text in texts:
        top.shapes(layout.layer(layer, datatype)).insert(db.Text(text, 0, 0))
    return layout, top

a = cell([((8, 0), (0, 0, 100, 100)), ((31, 0), (0, 0, 50, 50))], [((8, 25), "A")])
b = cell([((8, 0), (0, 0, 100, 110)), ((31, 0), (0, 0, 50, 50))], [((8, 25), "A")])
c = cell([((8, 0), (0, 0, 100, 100)), ((31, 0), (0, 0, 50, 50))], [((8, 25), "Y")])
d = cell([((8, 0), (0, 0, 100, 100))], [((8, 25), "A")])
same = cell([((8, 0), (0, 0, 100, 100)), ((31, 0), (0, 0, 50, 50))], [((8, 25), "A")])
print(merge.differs(*a, *b), merge.differs(*b, *a), merge.differs(*a, *c), merge.differs(*c, *a),
      merge.differs(*a, *d), merge.differs(*d, *a), merge.differs(*a, *same))
} [file join $root block]
} -result {['8/0'] ['8/0'] ['8/25'] ['8/25'] ['31/0'] ['31/0'] []}

test block-19 {an unplaced component, which KLayout leaves out, fails the count of placed cells} -body {
    set def [file join $scratch unplaced.def]
    write_file $def [string map {"- u_end hv_tap + PLACED ( 2880 0 ) FN ;" "- u_end hv_tap ;"} [read_file $two]]
    lassign [merge $def [file join $scratch unplaced.gds]] status output
    list $status [string match "*places {'hv_inv_1': 1, 'hv_tap': 1}, the DEF {'hv_inv_1': 1, 'hv_tap': 2}*" $output] \
        [file exists [file join $scratch unplaced.gds]]
} -result {1 1 0}

# PICTURE

test block-10 {the picture of a missing GDS fails and writes no PNG} -body {
    set png [file join $scratch none.png]
    lassign [picture [file join $scratch nowhere.gds] $png] status output
    list $status [string match "*no *nowhere.gds*" $output] [file exists $png]
} -result {1 1 0}

test block-11 {the picture of a merged GDS is a PNG} -body {
    set png [file join $scratch two.png]
    lassign [picture [file join $scratch two.gds] $png] status output
    list $status [png_head $png]
} -setup {
    merge $two [file join $scratch two.gds]
} -result {0 1}

# PYTHON THAT WARNS ON STDERR

test block-20 {merge and picture pass with a python that warns on stderr, and the warning stays in their output} -setup {
    set saved $python
    set python [python_stand_in warning_python {}]
} -body {
    set gds [file join $scratch warned.gds]
    set png [file join $scratch warned.png]
    file delete $gds $png
    lassign [merge $two $gds] merge_status merge_output
    lassign [picture $gds $png] picture_status picture_output
    list $merge_status [string match "*QObject::startTimer*" $merge_output] \
        [string match "*two_cells, 3 components, each from its GDS*" $merge_output] [placed $gds] \
        $picture_status [string match "*QObject::startTimer*" $picture_output] [png_head $png]
} -cleanup {
    set python $saved
} -result {0 1 1 {two_cells hv_inv_1:1 hv_tap:2} 0 1 1}

test block-21 {merge and picture fail when python exits 1 after a run that wrote its file} -setup {
    set saved $python
    set python [python_stand_in failing_python {exit 1}]
} -body {
    set gds [file join $scratch failed.gds]
    set png [file join $scratch failed.png]
    file delete $gds $png
    lassign [merge $two $gds] merge_status
    lassign [picture $gds $png] picture_status
    list $merge_status [file exists $gds] $picture_status [file exists $png]
} -cleanup {
    set python $saved
} -result {1 1 1 1}

test block-22 {the picture of a missing GDS fails with a python that warns on stderr} -setup {
    set saved $python
    set python [python_stand_in warning_python {}]
} -body {
    set png [file join $scratch none.png]
    lassign [picture [file join $scratch nowhere.gds] $png] status output
    list $status [string match "*no *nowhere.gds*" $output] [file exists $png]
} -cleanup {
    set python $saved
} -result {1 1 0}

# FLOW AND ITS MAKE STEP

test block-12 {the flow stops on a missing cell LEF and writes no DEF} -body {
    set copy [block_copy no_lef]
    file delete [file join $copy lef hv_tap.lef]
    file mkdir [file join $copy build block]
    lassign [run_flow $copy] status output
    list $status [string match "*hv: block: no lef/hv_tap.lef*" $output] [block_files $copy]
} -result {1 1 {}}

test block-23 {the flow refuses an unset or empty PDK_ROOT and writes nothing} -body {
    set copy [block_copy no_pdk_root]
    file mkdir [file join $copy build block]
    set result {}
    foreach environment {{-u PDK_ROOT} PDK_ROOT=} {
        lassign [run_flow $copy $environment] status output
        lappend result $status [string match "*hv: block: PDK_ROOT is not set*" $output] [build_block_files $copy]
    }
    set result
} -result {1 1 {} 1 1 {}}

test block-24 {the flow refuses a garbled SIZE line in the site's LEF and writes nothing (planted in a copy)} -body {
    set copy [block_copy garbled_site]
    exec patch -s -d $copy -p1 -i [file join $cases garbled_site.patch] 2>@1
    file mkdir [file join $copy build block]
    lassign [run_flow $copy] status output
    list $status [string match "*hv: block: tech/hv_site.lef does not read as LEF*" $output] \
        [build_block_files $copy]
} -result {1 1 {}}

test block-26 {a site LEF that reads but holds no hv_site stops the flow and writes nothing} -body {
    set copy [block_copy other_site]
    set path [file join $copy tech hv_site.lef]
    write_file $path [string map {hv_site hv_other} [read_file $path]]
    file mkdir [file join $copy build block]
    lassign [run_flow $copy] status output
    list $status [string match "*hv: block: tech/hv_site.lef has no SITE hv_site*" $output] [build_block_files $copy]
} -result {1 1 {}}

test block-25 {the flow stops on a missing site LEF and writes nothing} -body {
    set copy [block_copy no_site]
    file delete [file join $copy tech hv_site.lef]
    file mkdir [file join $copy build block]
    lassign [run_flow $copy] status output
    list $status [string match "*hv: block: no tech/hv_site.lef*" $output] [build_block_files $copy]
} -result {1 1 {}}

test block-13 {router shorts stop the flow and make leaves no database (planted in a copy)} -body {
    set copy [block_copy shorts]
    exec patch -s -d $copy -p1 -i [file join $cases router_shorts.patch] 2>@1
    lassign [run_make $copy {} build/block/hv_block.def] status output
    list $status [regexp {the router left [1-9]\d* violations} $output] [block_files $copy]
} -result {1 1 {}}

test block-14 {an openroad that exits 0 and writes nothing fails, and the last run's files are gone} -body {
    set copy [block_copy silent]
    file mkdir [file join $copy build block]
    foreach file {hv_block.odb hv_block.def flow_report.txt} {
        write_file [file join $copy build block $file] "from an earlier run\n"
    }
    after 1000
    file mtime [file join $copy block flow.tcl] [clock seconds]
    lassign [run_make $copy [stand_in $copy "exit 0"] build/block/hv_block.def] status output
    list $status [string match "*is not a whole DEF of hv_block*" $output] [block_files $copy]
} -result {1 1 {}}

test block-15 {a DEF of another design fails} -body {
    set copy [block_copy other]
    set body "mkdir -p build/block\nsed 's/^DESIGN two_cells ;/DESIGN other ;/' $two > build/block/hv_block.def"
    append body "\necho odb > build/block/hv_block.odb\necho router_violations 0 > build/block/flow_report.txt"
    lassign [run_make $copy [stand_in $copy $body] build/block/hv_block.def] status output
    list $status [string match "*is not a whole DEF of hv_block*" $output] [block_files $copy]
} -result {1 1 {}}

test block-16 {a whole DEF with router violations in the report fails} -body {
    set copy [block_copy report]
    set body "mkdir -p build/block\nsed 's/^DESIGN two_cells ;/DESIGN hv_block ;/' $two > build/block/hv_block.def"
    append body "\necho odb > build/block/hv_block.odb\necho router_violations 1 > build/block/flow_report.txt"
    lassign [run_make $copy [stand_in $copy $body] build/block/hv_block.def] status output
    list $status [string match "*no clean route in build/block/flow_report.txt*" $output] [block_files $copy]
} -result {1 1 {}}

# SECOND CALCULATION of the figures that doc/budget.rst takes from
# build/block/flow_report.txt: cell area and utilisation from the DEF's
# components and the LEF sizes, wire length from the DEF's routed segments

proc lef_sizes {} {
    global root
    set sizes {}
    foreach path [glob -directory [file join $root lef] *.lef] {
        if {[regexp {MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)} [read_file $path] -> name w h]} {
            dict set sizes $name [expr {$w * $h}]
        }
    }
    return $sizes
}

# {instance master} pairs of a DEF's COMPONENTS
proc def_components {text} {
    regexp {\nCOMPONENTS \d+ ;(.*?)\nEND COMPONENTS} $text -> body
    lmap entry [split $body ";"] {
        if {![regexp {^\s*-\s+(\S+)\s+(\S+)} $entry -> instance master]} continue
        list $instance $master
    }
}

# length in um of a DEF's routed signal segments, by layer
proc def_wire_length {text} {
    regexp {\nNETS \d+ ;(.*?)\nEND NETS} $text -> body
    set lengths {}
    foreach segment [regexp -all -inline {(?:ROUTED|NEW) \S+(?: \( [^)]*\))+} $body] {
        set layer [lindex $segment 1]
        set points [regexp -all -inline {\( ([-\d*]+) ([-\d*]+)(?: [-\d]+)? \)} $segment]
        set x {}
        set y {}
        foreach {- px py} $points {
            if {$px eq "*"} { set px $x }
            if {$py eq "*"} { set py $y }
            if {$x ne {}} { dict incr lengths $layer [expr {abs($px - $x) + abs($py - $y)}] }
            set x $px
            set y $py
        }
    }
    dict map {layer dbu} $lengths { expr {$dbu / 1000.0} }
}

test block-17 {the flow report's cell area and utilisation agree with the DEF and the LEF sizes} -body {
    set report [read_file [file join $root build block flow_report.txt]]
    set def [read_file [file join $root build block hv_block.def]]
    regexp {Design area ([\d.]+) um\^2 ([\d.]+)% utilization} $report -> area percent
    regexp {core_um (\S+) (\S+) (\S+) (\S+)} $report -> x0 y0 x1 y1
    set sizes [lef_sizes]
    set cell_area 0.0
    foreach pair [def_components $def] {
        set master [lindex $pair 1]
        if {![string match hv_fill_* $master]} { set cell_area [expr {$cell_area + [dict get $sizes $master]}] }
    }
    set core [expr {($x1 - $x0) * ($y1 - $y0)}]
    list [expr {abs($cell_area - $area) <= 0.5}] [expr {abs(100.0 * $cell_area / $core - $percent) <= 0.5}]
} -result {1 1}

test block-18 {the flow report's wire length agrees with the DEF's routed segments within 5%, on the same layers} -body {
    set report [read_file [file join $root build block flow_report.txt]]
    set ours [def_wire_length [read_file [file join $root build block hv_block.def]]]
    set theirs [dict create]
    foreach {- layer um} [regexp -all -inline -line {^(Metal\d)\s+([\d.]+)um} $report] {
        dict set theirs $layer $um
    }
    set total_ours [tcl::mathop::+ {*}[dict values $ours]]
    set total_theirs [tcl::mathop::+ {*}[dict values $theirs]]
    list [expr {[lsort [dict keys $theirs]] eq [lsort [dict keys $ours]]}] [lsort [dict keys $theirs]] \
        [expr {$total_theirs > 0 && abs($total_ours - $total_theirs) <= 0.05 * $total_theirs}]
} -result {1 {Metal2 Metal3 Metal4} 1}

cleanupTests
