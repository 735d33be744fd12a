* two sections, one of them called
.lib inner
.inc "card.lib"
.endl inner
.lib outer
.include outer_card.lib
.endl outer
