# Figures not yet met

One row per figure the library does not meet yet. `.ci/run` prints this list; no release is cut while it holds a row.

| figure | measured | wanted | test |
|---|---|---|---|
