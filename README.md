# kicard

kicard turns the binned sky130 transistor models into one compact, unbinned BSIM4 card (level 54) for each device flavour that the hd standard cells use, and proves each card inside those cells. The reference is the kit's own model library, `libs.tech/combined/sky130.lib.spice`, simulated in ngspice. Every number that kicard writes comes from its own ngspice runs.

The flow has four steps, each reading only what the one before it wrote.

| command | reads | writes |
|---|---|---|
| `kicard sweep` | the kit models | device curves of each flavour, cached by deck hash |
| `kicard fit` | device curves | one card a flavour and its fit report |
| `kicard cells` | cards, the kit's cell netlists, the header of the shipped Liberty | one Liberty library a cell, corner and model set |
| `kicard publish` | libraries, cards, reports | the published views |

`kicard marks` judges a card file, such as a committed one in `cards/`, against the swept kit curves. `kicard reach` fits an oracle card to each judged geometry alone from a finished fit, to tell the one card's miss from the fitting method's and the card form's, and `make reach` runs it for the sample's flavours and copies its figures into `reach/`. `kicard spread` repeats a finished fit from two nudged starts and writes how far each mark moves into the fit report, and `make spread` runs it for the sample's flavours. `kicard pending` prints the list of unmet figures and checks its rules.

## Setting up

On a fresh machine of this kind two commands do everything.

```
make all
make check
```

`make all` sweeps, fits and characterises the full set and runs the sign-off on it. `make check` runs the unit tests, the fixed CI sample and the sign-off of the sample, and is the project's test command. `make bench` measures the transients and ngspice core-seconds of inv_8 and fa_1 at typ25 and is no test. Both create the Python environment `.venv` with NumPy, SciPy and pytest.

## Tools

kicard needs these tools of the machine, on the PATH.

| tool | use |
|---|---|
| ngspice 45 | every simulation, with one thread a run |
| OpenSTA (`sta`) | reads the Liberty |
| Yosys | reads the Liberty and maps designs |
| `signoff` | the project's sign-off |
| the sky130A kit in `$PDK_ROOT` | device models, cell netlists, headers of the shipped Liberty |

`signoff run signoff/kitref_ci.toml` judges the kit-model library of the sample against fresh ngspice runs of the kit's own netlists and models. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## The list of unmet figures

`signoff/pending` holds a row for every part of the design that is not built or does not meet its figure yet, with the measured error where there is one. CI prints it at the end of every run, and no release is cut while it holds a row. A card that misses its pass marks is not published into `cards/`, and every cell that needs it is left out of the card library.

## Layout

| path | contents |
|---|---|
| kicard/ | the Python package, one module a step |
| decks/ | SPICE deck templates |
| cards/ | the published cards, one a flavour |
| forms/ | the card form of each flavour, the size terms that its card carries |
| reach/ | the oracle figures of each flavour, written by `make reach` and read by the fit report |
| signoff/ | sign-off configurations, the locked limits and the list of unmet figures |
| doc/ | the reference manual |
| tests/ | unit tests, and their inputs in `cases/` |
| scripts/ | measurement scripts whose figures the reference manual cites, run with the Python of `.venv` |
| build/ | everything generated and not committed |
