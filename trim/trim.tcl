set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib trim.tcl]

# exit status: 0 trimmed, 1 no trim (bad measurement or curve), 2 usage, 3 part rejected
exit [trim::command $argv [dict create ns trim usage "tclsh trim/trim.tcl GAIN_AT_MID_DB ?curve.csv?" \
    curve [file join $root trim gain_curve_tt.csv] figure predicted_gain_db unit dB last 31 digits 1 \
    what "the predicted gain after trim"]]
