# Zebias tests
