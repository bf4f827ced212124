import sys

print(f'would write {sys.argv[1]}')
