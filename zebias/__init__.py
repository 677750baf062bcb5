# Zebias measurement package
