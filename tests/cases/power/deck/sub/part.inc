* part
.model logic d_cosim simulation="$ROOT/build/cosim/logic.so"
