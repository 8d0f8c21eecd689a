#!/bin/sh
# model bench: fit the real-number model at this corner and print its figures
exec /usr/bin/python3 "$(dirname "$0")/characterize.py"
