* Trim pins of the oscillator benches at the parameter code, 32 unless the deck sets it again
* (.param after this include, or alterparam): the sources are trim_pins.inc's.
.param code=32
.include trim_pins.inc
