* capwidth bench environment in normal operation: the whole IP (chip.inc) with TEST held low.
.include chip.inc
vtst testd 0 0
