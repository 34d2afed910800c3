.include ../circuits/csa.spice
.include ../circuits/injection.spice
.include ../circuits/preamp.spice
.include ../circuits/trim_dac.spice
.include ../circuits/comparator.spice
.include ../circuits/hit_logic.spice
.include ../circuits/test_buffer.spice
.include ../circuits/channel.spice
