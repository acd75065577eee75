# Wide-mode weights of a sizing by a given copy of Thurl: THURL DESIGN DATA WORK
lassign $argv thurl_path design_path data_path work
source $thurl_path
set fit [thurl::fit::read $data_path]
set devices [dict get [thurl::sizing::read $design_path] devices]
set values [thurl::spread::run $fit $devices wide $work]
set prediction [thurl::spread::mode_prediction $fit $devices $values]
puts [dict create wide [dict create simulated [dict get $prediction simulated] equation14 [dict get $prediction equation14]]]
