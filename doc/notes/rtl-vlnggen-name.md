# Controller co-simulation: library name

Seen: `vlnggen` given only `.sv` files built the library as a hidden file
named `.so`.

Cause: the script names the library after the first argument that ends in `.v`
and falls back to an empty name when there is none.

Fix: the wrapper is `cosim/dufsarclock_cosim.v`. Verilator reads it as
SystemVerilog like the rest, and the library comes out as
`dufsarclock_cosim.so`.
