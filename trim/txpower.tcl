set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib txpower.tcl]

# exit status: 0 code picked, 1 no pick (bad measurement or curve), 2 usage, 3 part rejected
exit [trim::command $argv [dict create ns txpower usage "tclsh trim/txpower.tcl ANT_POWER_AT_MID_DBM ?curve.csv?" \
    curve [file join $root trim txpower_curve_tt.csv] figure predicted_ant_dbm unit dBm last 7 digits 2 \
    what "the predicted output power at the antenna after trim"]]
