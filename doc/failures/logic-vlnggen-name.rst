vlnggen output name
===================

The vlnggen script of ngspice names its object folder and library after the first source whose name ends in ``.v``. With SystemVerilog sources only (``.sv``) the name came out empty, and the build left a hidden library called ``.so``. This was seen on the first build of ``liras_logic`` with ``ngspice vlnggen``.

``rtl/cosim.mk`` now links ``rtl/liras_logic.sv`` into ``build/cosim`` as ``liras_logic.v`` and passes that link first, so the library is ``build/cosim/liras_logic.so``. Verilator parses the link as SystemVerilog, because its default language does not depend on the file extension.
