"""List pyproject dependencies"""

import sys
import tomllib

# read the runtime and test dependencies
with open(sys.argv[1], "rb") as stream:
    project = tomllib.load(stream)["project"]

names = list(project["dependencies"])
for extra in project.get("optional-dependencies", {}).values():
    names.extend(extra)
print(" ".join(names))
