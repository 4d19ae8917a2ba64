# exec calls for tests/exec.test; read as text, never run
set cells [exec tclsh layout/cells.tcl signoff/hv.toml]
set status [catch {exec magic -dnull $driver 2>@1} output]
set figures [exec -ignorestderr $python gds_layers.py $gds]
exec signoff run $config >& $log
exec $python merge.py $def $out \
    --lef {*}$lefs 2>@1
exec $python picture.py $gds $png \
    [file join $kit sg13g2.lyp]
exec tool 2> [file join $scratch tool.log]
exec tool 2>@stderr
set count [exec nproc]
# nproc prints nothing on stderr; a stray line there fails the count
set count [exec nproc]
set first [exec tool one]; exec tool two 2>@1
exec $python -c {
print("2>@1")
}
puts $handle "#!/bin/sh\nexec tclsh standin.tcl"
# exec in a comment [exec tool]
exec tool 2>@stdout
set escaped [exec tool \] 2>@1]
