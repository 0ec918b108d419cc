* tran into the clocked cells
.param cload=33p
xload line sense clk vddl 0 delay_load
.end
