* read whole; the spare section below is only text until a .lib line calls it
.param shared = 1
.lib spare
.include spare.lib
.endl spare
