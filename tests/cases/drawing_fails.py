import sys

sys.exit('no room for the contact')
