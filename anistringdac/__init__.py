"""anistringdac design scripts: device tables, measurements and the behavioural model."""
