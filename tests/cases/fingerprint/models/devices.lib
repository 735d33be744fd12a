* device sections
.lib common
.include shared.lib
.lib nested.lib inner
.endl common

.lib other
.include unused.lib
.endl other
