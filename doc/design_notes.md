# Design notes

Each entry is a design failure met while building the first-cut loop, with its cause and its fix. Figures name
the run that made them and come from schematic simulation unless stated otherwise.

## Bias

**Standard PMOS mirrors could not turn on at 1.71 V.** The pfet_01v8 at L = 2 µm has a threshold near 1.0 V,
which left too little headroom at the ss_hot supply. The mirrors and the OTA load use pfet_01v8_lvt instead.

**vref09 sat 2 to 4 mV below vdd / 2.** The enable switch at the top of the ladder added resistance to the upper
half. The switch was widened to 10 µm and the top resistor shortened by the same resistance, which brings vref09
within 0.1 mV of vdd / 2 at the three corners (block bench benches/blocks/bias.sp).

## Compensation bias

**OTA tails in triode.** A pfet_01v8 mirror of W = 1 µm and L = 2 µm needed 1.22 V of source-gate voltage, so
the OTA tails left saturation and the offsets reached 25 mV. The mirror units are now W = 4 µm, L = 1 µm, with an
LVT input pair.

**OTA offset from low gain.** The five-transistor OTA showed 7 to 10 mV of offset from its low gain and unequal
drain voltages. A 10 µA tail, an LVT pair at L = 2 µm and W = 8 µm, L = 4 µm loads bring it to 1 to 4 mV.

**Slope code not monotonic at ss and -40 °C.** Code 7 read higher than code 8 because the standard-threshold
transmission gates of the slope ladder barely conducted near 1 V with a 1.71 V supply. The gates are LVT devices
now.

**Code 0 drifted with the bias current.** ibias_comp from the constant-gm core rises 44 % over -40 to 105 °C,
which added 27 mV of drift to the code-0 overdrive. The fixed part of the gain ladder was retuned from 270 kΩ to
420 kΩ to cancel it. A change of the bias block's temperature coefficient needs this value retuned.
