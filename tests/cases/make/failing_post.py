import sys

print("bit_errors = 0")
print("error: stand-in post script fails", file=sys.stderr)
sys.exit(3)
