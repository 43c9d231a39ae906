# NF sweep found no noise spectrum

The 9 to 11 GHz .noise sweep that the noise bench adds for the datasheet first stopped with "no such vector nf_band_db" (`signoff sim signoff/nisla_front.toml noise --corner tt`). A swept .noise makes two plots, the spectral density and then the integrated noise, and leaves the second current, where inoise_spectrum does not exist. The 10 GHz analyses ahead of it make no integrated plot, which is why their lines work.

The deck now steps back to the spectrum with `setplot previous` before it forms nf_band_db. nf_db, nf_rx_db and nf_switch_db print the same values as before at tt, and the sweep's 10 GHz point equals nf_db.
