# Magic crashed after the draft cell was deleted

The first error_amp layout script flattened its draft cell into `error_amp`, deleted the draft with `cellname delete`, and then ran `drc check` and `drc catchup` to print an error count. Magic ended with a segmentation fault at the DRC step on `make build/layout/error_amp.gds`, and no GDS was written. With the draft left loaded the same script ran to the end, so the deleted cell is the likely cause.

The script now keeps the draft in memory (only `error_amp` is saved and written as GDS) and runs no DRC itself, as the pass device script does. The rules are checked by `signoff run` and, while drawing, by Magic's full DRC in a separate session on the written .mag.
