* dial-load wire load circuit @ID@ of net @NET@: @KIND@
@SUBCKTS@
.include @MODEL@
.temp @TEMP@
.param vdd=@VDD@ slew=10p td1=10p tw=1n in_lo=0 in_hi=@VDD@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vtie_hi tie_hi 0 {vdd}
Vtie_lo tie_lo 0 0
@SOURCE@
@ELEMENTS@
* abstol 10 pA (default 1 pA): with the default, leakage-level noise on the extracted cells'
* internal nodes can make the step control crawl (80k iterations instead of 3k on a 5 fF load);
* measured delays are unchanged to 0.01 ps on a 100 um M2 net.
.option method=gear abstol=1e-11
.control
set savelist = ( @SAVE@ )
.endc
.end
