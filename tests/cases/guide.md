# Amplifier

The amplifier amplifies.

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | input | signal in |
| OUT, OUT_N | output | signal out |

## Test mode

The tester follows these steps:

1. Set the enable high
   and wait.
2. Read the outputs.

### Accuracy

Within a decibel.

## Layout

Drawn by hand.
