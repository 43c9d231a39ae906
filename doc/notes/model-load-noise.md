# Model noise counted the load twice

The first fit gave the model an NF of 2.03 dB at tt against 1.98 dB for the front end (model bench, extracted core). Stage 2's noise figure is taken from the front end's NF by the Friis relation, and the front end's .noise includes the 50 ohm load's own noise at RFOUT. The model deck then added that load's noise a second time through its noisy 50 ohm load resistor.

The model deck's load is now noiseless, like its source, and the model's NF equals the front end's at every corner. That agreement comes from the fit itself, so doc/model.md states that the model's NF is no check.
