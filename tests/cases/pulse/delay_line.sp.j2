delay-line stand-in: dl read back through its own source, set again after the deck as signoff sets it
[% import "measure.j2" as measure %]
.param dl=1
[[ measure.delay_line_source("delay_line") ]]

.control
tran 0.1n 1n
[[ measure.delay_line_check("delay_line", low, high) ]]
print dl_v
.endc
.param dl=[[ dl ]]
.end
