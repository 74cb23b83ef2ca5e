demo sweep
.end
