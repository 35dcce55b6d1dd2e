Design failures
===============

Each failure met while designing islquad, with its cause and fix. The runs named are the
schematic benches of ``signoff/islquad.toml``.
