# Written by tests/cases/make_cases.py, which writes it again when run
# The deck's raw files, damaged: the last bytes cut off both transient
# files, a value of the ASCII file garbled, a header word of the binary
# file misspelt, and zero bytes after its end.

[truncated]
sources    = ["tran_binary.raw", "tran_ascii.raw"]
drop_bytes = 40

[garbled_value]
source = "tran_ascii.raw"
line   = 5
text   = "\t1.0x-03"

[garbled_header]
source = "tran_binary.raw"
old    = "No. Points:"
new    = "No. Pints:"

[extra_bytes]
source     = "tran_binary.raw"
zero_bytes = 24
