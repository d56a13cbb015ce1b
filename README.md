# Olkeep

Dynamic and clocked standard cells for IHP SG13G2 in 3.78 um rows that abut sg13g2_stdcell,
and the graded layout labs of a transistor-level course built on them.

On a fresh machine of this kind (IHP kit in `$PDK_ROOT`, pyenv Python 3.12):

```
make          # build and grade the whole library
make test     # run the tests
```

Both create `.venv` (Python 3.12, requirements.txt) on first use.
