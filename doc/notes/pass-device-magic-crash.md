# Magic crashed on a DRC check inside the layout script

The layout script ran `drc check` on the flattened cell before writing it, to print an error count. Once the pass device became four stacked generated devices, Magic ended with a segmentation fault at that check on `make build/layout/pass_device.gds`, and no GDS was written. The scripts no longer run DRC themselves. The rules are checked by `signoff run`, and while drawing by Magic's DRC in a separate session on the written .mag.
