* acc
.param cload = 47p
.end
