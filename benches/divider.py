import os, subprocess
for k, v in sorted(os.environ.items()):
    print(k, v)
