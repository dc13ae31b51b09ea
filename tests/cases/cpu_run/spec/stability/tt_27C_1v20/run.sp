* stability
.end
