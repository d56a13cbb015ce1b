# Reference documents (index)

Copied byte for byte from the workplace's shared folder by `tools/copy_shared.sh` (`make shared`);
the title column is each file's first non-empty line, quoted as it stands.

| file | bytes | sha256 (first 12) | first line |
|---|---|---|---|
| [MISSION.md](MISSION.md) | 5324 | ebc3be411eef | Team, we're building Olkeep: graded layout labs in Python for our transistor-level course. Every cel |
| [seeds/001_e870d33195cda50b.txt](seeds/001_e870d33195cda50b.txt) | 30201 | a055d7e76200 | Low Power Charge Recycling D-FF |
| [notes/extraction-and-solvers.md](notes/extraction-and-solvers.md) | 13936 | dc000f2559e6 | # PEX (klayout-pex) + solvers (OR-Tools, z3): what works on this machine |
| [notes/kit-facts.md](notes/kit-facts.md) | 17095 | 361d74a64c64 | # IHP SG13G2 PDK facts for a dynamic/clocked standard-cell generator |
| [notes/openroad-flow.md](notes/openroad-flow.md) | 9940 | f4b8125b1897 | # ORFS on ihp-sg13g2: tiny block, custom cells, GDS merge, DRC and LVS, CTS sinks |
