# ==============================================================================
# lane32.py    lane bench at 32 % received duty cycle
# ==============================================================================

import os
import sys

from . import lane

# 0.1 % under the 32 % of the stretch row, as the lane's own aim sits under 38 %
DUTY_AIM = 0.319


def main():
    os.environ[lane.DUTY_ENVIRONMENT] = str(DUTY_AIM)
    return lane.main()


if __name__ == "__main__":
    sys.exit(main())
