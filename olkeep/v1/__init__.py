"""Generator v1 (slot grid, Metal1 + Metal2 router), kept as the fallback for cells the v2
Metal1-only generator cannot route yet (labs 3-6): such cells are built as on main before
issue 12, and their report rows say so (model "v1")."""
