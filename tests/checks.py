import sys

passed = 0
misses = []


def check(name, body):
    global passed
    try:
        body()
    except Exception as error:
        misses.append(f"{name}: {error}")
        print(f"MISS {name}: {error}")
    else:
        passed += 1
        print(f"ok   {name}")


def expect(condition, message):
    if not condition:
        raise AssertionError(message)


def finish():
    if misses:
        print("\nmisses:")
        for miss in misses:
            print(f"  {miss}")
    print(f"{passed} passed, {len(misses)} failed")
    sys.exit(1 if misses else 0)
