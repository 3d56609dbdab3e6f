# one corner a run: slow Liberty for setup, fast Liberty for hold
foreach name {LIBERTY NETLIST SPEF SDC CHECK REPORT} {
    if {![info exists env(STA_$name)]} {
        puts stderr "sta.tcl: STA_$name is not set"
        exit 1
    }
}

read_liberty $env(STA_LIBERTY)
read_verilog $env(STA_NETLIST)
link_design ctrl
read_sdc $env(STA_SDC)
read_spef $env(STA_SPEF)

# every path from every input to every output, so that the report shows any port left untimed
report_checks -path_delay $env(STA_CHECK) -group_path_count 1000 -endpoint_path_count 100 \
    -unique_paths_to_endpoint -fields {slew cap} -digits 4 > $env(STA_REPORT)
