# Run deck against corner

set run_folder [file join $scratch run]
file mkdir $run_folder
file copy -force [file join $cases single_pole.s2p] [file join $run_folder sp.s2p]

# run figures as a post step would
proc post_step {process temp vdd} {
    global env run_folder
    array set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) $run_folder
    set env(SIGNOFF_PROCESS) $process
    set env(SIGNOFF_TEMP) $temp
    set env(SIGNOFF_VDD) $vdd
    set status [catch {run_figures sp_figures.tcl sp.s2p} run]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    array set env [array get saved]
    if {$status} { error $run }
    return [dict get $run failed]
}

# accept matching corner
file copy -force [file join $cases run_slow.sp] [file join $run_folder run.sp]
check "post step at its own corner" {post_step ss 125 1.08} 0

# refuse another corner
check "post step with ff models refused" {post_step ff 125 1.08} 1
check "post step at -40 C refused" {post_step ss -40 1.08} 1
check "post step at 1.32 V refused" {post_step ss 125 1.32} 1

# refuse a missing deck
file delete [file join $run_folder run.sp]
check "post step without run deck refused" {post_step ss 125 1.08} 1
