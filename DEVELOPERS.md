# Working on ondie-phase-tiles

## Locked files

The limits and the starting pending list are locked outside the repository. Refresh the project's copies from the root with

    rsync -rl --exclude pending ../shared/lock/ .

and never edit the copies. `signoff run` compares them with the lock on every run, and CI does not name the lock's location.

## Pending list

`signoff/pending` is the one list of what is not met. Each row is `NAME:CHECK` or `NAME:CHECK:ITEM` followed by its reason. A blanket row `NAME:*` stands only until that design's first sign-off run. After that every failing item has its own row, and a row under which nothing fails is removed. A reason that starts with `tool:` marks a fault of `signoff` itself, with the smallest own check standing in for it.

## Runs

- One run folder per worker under `build/`, one thread per ngspice run, fixed seeds.
- Inputs we write go in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`, planted patches in `tests/faults/`.
- A planted patch starts with a line saying that it is a deliberate test bug.
- The guard-ring check (`make guard-rings`, also a step of `make test`) runs in the Python that `PYTHON_EXE` names, or else `python3`, and that Python must import the klayout module.
