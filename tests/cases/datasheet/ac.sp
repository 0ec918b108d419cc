* ac
.param cload=33p
.end
